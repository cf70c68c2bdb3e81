bench well_tie

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from gds_cell import Problem


# the GDS argument and the netlist of a command bench, which signoff names in SIGNOFF_NETLIST
def bench_inputs(name, arguments):
    if len(arguments) != 1:
        raise Problem(f"usage: {name}.py GDS")
    netlist = os.environ.get("SIGNOFF_NETLIST", "")
    if not netlist:
        raise Problem(f"{name}: SIGNOFF_NETLIST is not set")
    return arguments[0], netlist


@dataclass
class Subckt:
    ports: list
    instances: list = field(default_factory=list)


# signoff hands some configurations a netlist that only includes the extracted one
def statements(path, depth=0):
    if depth > 8:
        raise Problem(f"netlist {path}: includes nest too deep")
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise Problem(f"netlist {path}: {error}")

    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    expanded = []
    for statement in joined:
        words = statement.split(None, 1)
        if words and words[0].lower() == ".include":
            if len(words) < 2:
                raise Problem(f"netlist {path}: .include without a file")
            included = Path(path).parent / words[1].strip().strip("'\"")
            expanded.extend(statements(included, depth + 1))
        else:
            expanded.append(statement)
    return expanded


# subckts by lower-case name, each with its lower-case ports and its instance statements
def subckts(path):
    found = {}
    open_subckt = None
    for statement in statements(path):
        words = statement.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if open_subckt is not None:
                raise Problem(f"netlist {path}: .subckt inside .subckt {open_subckt}")
            if len(words) < 2:
                raise Problem(f"netlist {path}: .subckt without a name")
            open_subckt = words[1].lower()
            if open_subckt in found:
                raise Problem(f"netlist {path}: .subckt {open_subckt} twice")
            found[open_subckt] = Subckt([word.lower() for word in words[2:] if "=" not in word])
        elif keyword == ".ends":
            if open_subckt is None:
                raise Problem(f"netlist {path}: .ends without .subckt")
            open_subckt = None
        elif open_subckt is not None and not keyword.startswith("."):
            if not keyword[0].isalpha():
                raise Problem(f"netlist {path}: cannot read {statement.strip()!r} in .subckt {open_subckt}")
            found[open_subckt].instances.append(statement)
    if open_subckt is not None:
        raise Problem(f"netlist {path}: .subckt {open_subckt} has no .ends")
    return found


def subckt(path, cell):
    found = subckts(path)
    if cell.lower() not in found:
        raise Problem(f"netlist {path} has no subckt {cell}")
    return found[cell.lower()]


# the last word before the parameters: the model of an M line, the subckt of an X line
def model(statement):
    words = re.sub(r"\s*=\s*", "=", statement).split()
    positional = []
    for word in words:
        if "=" in word:
            break
        positional.append(word)
    return positional[-1]

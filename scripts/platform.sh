#!/usr/bin/env bash
set -euo pipefail

library=${1:?usage: scripts/platform.sh fr272|fr238, from the repository root}
kit=$FLOW_HOME/platforms/sky130hd
platform=build/platforms/$library
corner=tt_025C_0v40

case $library in
    fr272) site=unithd; site_lef= ;;
    fr238) site=fr238; site_lef=lef/sites/fr238.lef ;;
    *) echo "platform.sh: unknown library $library" >&2; exit 1 ;;
esac

double_site=$(echo "source templates/$library.tcl; puts [dict get \$template double_site]" | tclsh)
rail_width=$(echo "source templates/$library.tcl; puts [expr {[dict get \$template met1_rail] * 0.005}]" | tclsh)
row_height=$(echo "source templates/$library.tcl; puts [expr {[dict get \$template height] * 0.005}]" | tclsh)

for view in build/$library/gds/${library}__tap_1.gds build/$library/cdl/${library}__tap_1.cdl; do
    [[ -f $view ]] || { echo "platform.sh: $view missing, run make tall dense first" >&2; exit 1; }
done

# START FROM THE KIT PLATFORM
# The RC pattern file is a relative link into sky130hs, so links are followed.
rm -rf "$platform"
mkdir -p build/platforms
cp -rL "$kit" "$platform"

# DROP THE KIT CELLS
rm -f "$platform"/lef/sky130_fd_sc_hd_merged.lef "$platform"/lef/sky130io_fill.lef
rm -f "$platform"/gds/*.gds "$platform"/lib/*.lib "$platform"/cdl/*.cdl
rm -f "$platform"/cells_latch_hd.v "$platform"/cells_clkgate_hd.v "$platform"/cells_adders_hd.v

# CELL LEF
# A site must come before the cells that name it. unithd is in the kit's tech LEF, which is read first.
{
    printf 'VERSION 5.7 ;\n  NOWIREEXTENSIONATPIN ON ;\n  DIVIDERCHAR "/" ;\n  BUSBITCHARS "[]" ;\n\n'
    if [[ -n $site_lef ]]; then
        awk '/^SITE /,/^END /' "$site_lef"
        echo
    fi
    for lef in lef/$library/*.lef; do
        awk '/^MACRO /,/^END '"$(basename "$lef" .lef)"'$/' "$lef"
        echo
    done
    echo 'END LIBRARY'
} > "$platform/lef/$library.lef"

cp build/$library/gds/*.gds "$platform"/gds/
cp lib/${library}__$corner.lib "$platform"/lib/
cat build/$library/cdl/*.cdl > "$platform/cdl/$library.cdl"

# TAPS
cat > "$platform/tapcell.tcl" <<EOF
tapcell \\
  -distance 15 \\
  -tapcell_master "\$::env(TAP_CELL_NAME)" \\
  -endcap_master "\$::env(TAP_CELL_NAME)"
EOF

# POWER GRID
# The kit's met4 and met5 straps are 27 um apart, more than a small core holds, so a block may
# set PDN_STRAP_PITCH.
cat > "$platform/pdn.tcl" <<EOF
set strap_pitch 27.2
if { [info exists ::env(PDN_STRAP_PITCH)] && \$::env(PDN_STRAP_PITCH) ne "" } {
  set strap_pitch \$::env(PDN_STRAP_PITCH)
}

# global connections
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPWR} -power
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {VPB}
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VGND} -ground
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {VNB}
global_connect

set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}

# standard cell grid
define_pdn_grid -name {grid} -voltage_domains {CORE} -pins {met5}
add_pdn_stripe -grid {grid} -layer {met1} -width {$rail_width} -followpins
add_pdn_stripe -grid {grid} -layer {met4} -width {1.600} -pitch \$strap_pitch -offset [expr {\$strap_pitch / 2}]
add_pdn_stripe -grid {grid} -layer {met5} -width {1.600} -pitch \$strap_pitch -offset [expr {\$strap_pitch / 2}]
add_pdn_connect -grid {grid} -layers {met1 met4}
add_pdn_connect -grid {grid} -layers {met4 met5}
EOF

# RESIZE HOOK
# repair_design would insert buffers that the library does not have, so the resize stage keeps
# the netlist as placed.
cat > "$platform/resize.tcl" <<'EOF'
proc repair_design_helper { } {
  puts "repair_design skipped: the library has no buffer"
}
EOF

# FLOW SETTINGS
cat > "$platform/config.mk" <<EOF
export PROCESS = 130

# TECH AND LIBRARIES
export TECH_LEF = \$(PLATFORM_DIR)/lef/sky130_fd_sc_hd.tlef
export SC_LEF = \$(PLATFORM_DIR)/lef/$library.lef
export LIB_FILES = \$(PLATFORM_DIR)/lib/${library}__$corner.lib \$(ADDITIONAL_LIBS)
export GDS_FILES = \$(wildcard \$(PLATFORM_DIR)/gds/*.gds) \$(ADDITIONAL_GDS)
export CDL_FILE = \$(PLATFORM_DIR)/cdl/$library.cdl

# SYNTHESIS
export ABC_DRIVER_CELL = ${library}__inv_1
export ABC_LOAD_IN_FF = 5
export TIEHI_CELL_AND_PORT = ${library}__tie_1 HI
export TIELO_CELL_AND_PORT = ${library}__tie_1 LO
# island cells appear only where a block instantiates them; until they exist STA warns that
# it finds none
export DONT_USE_CELLS += ${library}__tap_1 ${library}__fill_1 ${library}__thr3_1 ${library}__thr3p_1 ${library}__fathr_1

# NO BUFFER IN THE LIBRARY
export SYNTH_INSBUF ?= 0
export REMOVE_ABC_BUFFERS ?= 1
export DONT_BUFFER_PORTS ?= 1
export GPL_TIMING_DRIVEN ?= 0
export SKIP_INCREMENTAL_REPAIR ?= 1
export PRE_RESIZE_TCL ?= \$(PLATFORM_DIR)/resize.tcl

export MATCH_CELL_FOOTPRINT = 1

# FLOORPLAN
export PLACE_SITE = $site
export ADDITIONAL_SITES = $double_site
export IO_PLACER_H ?= met3
export IO_PLACER_V ?= met2
export PDN_TCL ?= \$(PLATFORM_DIR)/pdn.tcl
export TAP_CELL_NAME = ${library}__tap_1
export FILL_CELLS = ${library}__fill_1
export TAPCELL_TCL ?= \$(PLATFORM_DIR)/tapcell.tcl
export MACRO_PLACE_HALO ?= 40 40

# PLACE
export PLACE_DENSITY ?= 0.60

# ROUTE
export MIN_ROUTING_LAYER ?= met1
export MIN_CLK_ROUTING_LAYER ?= met3
export MAX_ROUTING_LAYER ?= met5
export FASTROUTE_TCL ?= \$(PLATFORM_DIR)/fastroute.tcl
export RCX_RULES = \$(PLATFORM_DIR)/rcx_patterns.rules

# FINISH
export KLAYOUT_TECH_FILE = \$(PLATFORM_DIR)/sky130hd.lyt
export FILL_CONFIG = \$(PLATFORM_DIR)/fill.json
export PWR_NETS_VOLTAGES ?= VDD 0.4
export GND_NETS_VOLTAGES ?= VSS 0.0
export IR_DROP_LAYER ?= met1
export KLAYOUT_DRC_FILE = \$(PLATFORM_DIR)/drc/sky130hd.lydrc
export KLAYOUT_LVS_FILE = \$(PLATFORM_DIR)/lvs/sky130hd.lylvs
export REMOVE_CELLS_FOR_LEC = ${library}__tap_1
EOF

echo "platform.sh: $platform (site $site, rows $row_height um, met1 rail $rail_width um)"

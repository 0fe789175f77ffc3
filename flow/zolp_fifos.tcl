# ------------------------------------------------------------------------------
# zolp_fifos.tcl  Place and route the four FIFOs as one block
# ------------------------------------------------------------------------------

# Run from the project root: openroad -exit -no_init flow/zolp_fifos.tcl

set design      zolp_fifos
set netlist     build/fifo/$design.v
set output      build/block
set kit         [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]/ihp-sg13g2
set tech_lef    $kit/libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef
set cells       {zolp_tap zolp_fill_1 zolp_fill_2 zolp_fill_4 zolp_fill_8
                 zolp_tiehi zolp_tielo zolp_inv_1 zolp_buf_2 zolp_dand2_1 zolp_dand2la_1
                 zolp_or2_1 zolp_c2_1 zolp_c2_2 zolp_ac2_1 zolp_nand2_1 zolp_nand3_1 zolp_dly4_1 zolp_c2s_1
                 zolp_c2s_2}
set fillers     {zolp_fill_8 zolp_fill_4 zolp_fill_2 zolp_fill_1}

# Floorplan in um, utilisation of the logic cells in percent
set utilisation 60
set site_width  0.48
set row_height  5.04
set margin_x    2.88
set margin_y    5.04

# Taps and power grid in um
set tap_pitch   36.0
set strap_width 0.88
set strap_pitch 19.20
set strap_start 4.56

# Placement and routing
set density     0.70
set router_seed 42
set router_runs 64

set_thread_count 4
file mkdir $output

# Remove the last results, so that a failed run leaves none behind
foreach suffix {odb def drc.rpt gds} {
  file delete -force $output/$design.$suffix
}

# ------------------------------------------------------------------------------
# Views and netlist
# ------------------------------------------------------------------------------

# Link on LEF alone, since no step below needs timing
read_lef $tech_lef
read_lef lef/zolp_site.lef
foreach cell $cells {
  read_lef lef/$cell.lef
}
read_verilog $netlist
link_design $design

# Supply nets and ports
# Add the VDD and VSS ports here, since the netlist declares them as supply nets.
set block [ord::get_db_block]
foreach {name use} {VDD POWER VSS GROUND} {
  set net [$block findNet $name]
  $net setSpecial
  $net setSigType $use
  set port [odb::dbBTerm_create $net $name]
  $port setIoType INOUT
  $port setSigType $use
}
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# ------------------------------------------------------------------------------
# Floorplan and tracks
# ------------------------------------------------------------------------------

# Logic cell area in um2
set dbu        [$block getDbUnitsPerMicron]
set cell_area  0.0
foreach inst [$block getInsts] {
  set master    [$inst getMaster]
  set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}

# Square core of whole sites and rows, on the tracks from the die's edge
set side        [expr {sqrt($cell_area / ($utilisation / 100.0))}]
set row_sites   [expr {int(ceil($side / $site_width))}]
set rows        [expr {int(ceil($side / $row_height))}]
set core_width  [expr {$row_sites * $site_width}]
set core_height [expr {$rows * $row_height}]
initialize_floorplan -site zolp_site \
  -die_area  [list 0 0 [expr {$core_width + 2 * $margin_x}] [expr {$core_height + 2 * $margin_y}]] \
  -core_area [list $margin_x $margin_y [expr {$margin_x + $core_width}] [expr {$margin_y + $core_height}]]

# Row template's grid, 0.42 in y and site centres in x
foreach layer {Metal1 Metal2 Metal3 Metal4} {
  make_tracks $layer -x_offset 0.24 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42
}

# ------------------------------------------------------------------------------
# Taps
# ------------------------------------------------------------------------------

# End caps and taps
# tapcell staggers alternate rows by -distance, so a row's taps stand up to twice that apart.
tapcell -tapcell_master zolp_tap -endcap_master zolp_tap -distance [expr {$tap_pitch / 2}]
global_connect

# ------------------------------------------------------------------------------
# Power grid
# ------------------------------------------------------------------------------

# Metal1 rails, Metal4 straps as the supply ports
set_voltage_domain -power VDD -ground VSS
define_pdn_grid -name core -voltage_domains Core -pins Metal4
add_pdn_stripe -grid core -layer Metal1 -width 0.44 -followpins
add_pdn_stripe -grid core -layer Metal4 -width $strap_width -pitch $strap_pitch -offset $strap_start
add_pdn_connect -grid core -layers {Metal1 Metal4}
pdngen

# ------------------------------------------------------------------------------
# Pins and placement
# ------------------------------------------------------------------------------

# Cells first, then the pins beside their nets, then the cells again
global_placement -density $density -skip_io
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2 -min_distance_in_tracks
global_placement -density $density
detailed_placement
optimize_mirroring
check_placement -verbose

# Fillers before routing
filler_placement $fillers
global_connect
check_placement -verbose

# ------------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------------

set_routing_layers -signal Metal1-Metal4
global_route -verbose
detailed_route -or_seed $router_seed -droute_end_iter $router_runs \
  -output_drc $output/$design.drc.rpt -verbose 1

# Clean routing only
set violations [detailed_route_num_drvs]
if {$violations > 0} {
  error "$design: the router left $violations violations, listed in $output/$design.drc.rpt"
}

# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

write_db  $output/$design.odb
write_def $output/$design.def

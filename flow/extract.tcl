# ------------------------------------------------------------------------------
# extract.tcl  Parasitics of the routed zolp_fifos at tt and ss
# ------------------------------------------------------------------------------

# Run from the project root after flow/zolp_fifos.tcl: openroad -exit -no_init flow/extract.tcl

set design      zolp_fifos
set output      build/block
set kit         [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]/ihp-sg13g2
set rules       $kit/libs.tech/librelane/openrcx

# Couplings in fF under which OpenRCX grounds them
set coupling    0.1

# RC rules by corner
# Extract ss with the kit's nominal rules too, since its magic rules disagree
# with them. On this block, ihp-sg13g2.nom.magic.rules gave 2.33 times the net
# capacitance of IHP_rcx_patterns.rules summed over all nets (6025 fF against
# 2583 fF), and 1.34 to 3.32 times on each net above 1 fF (lp21_d9 32.2 fF
# against 12.0 fF). Ground capacitance agreed within 5 %, coupling was 5.9 times
# as much, and resistance agreed within 0.2 %. max.magic comes from the same
# open-source generation as nom.magic and is no credible slow corner. The ss
# SPEF therefore equals the tt one and holds no rise of wire resistance at 125 C.
set corners {
  tt  IHP_rcx_patterns.rules
  ss  IHP_rcx_patterns.rules
}

# Remove the last results, so that a failed run leaves none behind
foreach {corner file} $corners {
  file delete -force $output/$design.$corner.spef
}

# Routed block
read_db $output/$design.odb
define_process_corner -ext_model_index 0 X

# Extraction and SPEF of each corner
foreach {corner file} $corners {
  extract_parasitics -ext_model_file $rules/$file -coupling_threshold $coupling
  write_spef $output/$design.$corner.spef
}

# ESCRA's xschemrc: the kit's xschemrc, then the project's symbol folders.
#   xschem -n -s -q -x --rcfile xschemrc ...   (from the project's root)
# The kit's rc reads PDK_ROOT and PDK from the environment; this project uses
# IHP SG13G2 whatever PDK says, and stops when PDK_ROOT or the kit is missing.

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  puts stderr "xschemrc: error: PDK_ROOT is not set (the kit is \$PDK_ROOT/ihp-sg13g2)"
  exit 1
}
set env(PDK) ihp-sg13g2
set escra_kit_rc $env(PDK_ROOT)/$env(PDK)/libs.tech/xschem/xschemrc
if {![file readable $escra_kit_rc]} {
  puts stderr "xschemrc: error: the kit's xschemrc $escra_kit_rc is missing"
  exit 1
}
# the kit's rc sets netlist_dir from PWD, which a bare environment may lack
if {![info exists env(PWD)]} {
  set env(PWD) [pwd]
}
source $escra_kit_rc

set escra_root [file dirname [file normalize [info script]]]
append XSCHEM_LIBRARY_PATH :$escra_root/xschem
append XSCHEM_LIBRARY_PATH :$escra_root/benches
append XSCHEM_LIBRARY_PATH :$escra_root/schematics

# project xschemrc: the kit's settings, netlists into build/netlist
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
set top_is_subckt 1

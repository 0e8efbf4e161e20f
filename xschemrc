# kit setup first, then the settings that batch netlisting relies on
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

set netlist_type spice
set top_is_subckt 1
set spiceprefix 1
set lvs_netlist 0
set flat_netlist 0
set split_files 0
set local_netlist_dir 0

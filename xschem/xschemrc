# ============================================================================
# xschemrc -- indgrid schematics on the IHP SG13G2 kit
# ============================================================================

# The kit rc picks its process from env(PDK), which may name another kit on
# this machine, so pin it to SG13G2 before sourcing.
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# Own symbols, for the testbenches
append XSCHEM_LIBRARY_PATH :[file dirname [file normalize [info script]]]

# Netlist options
set top_is_subckt 1
set spiceprefix   1
set lvs_netlist   0
set netlist_dir   [file normalize [file join [file dirname [info script]] .. build netlists]]

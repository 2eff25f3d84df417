# the routed block's netlist for OpenSTA, with the antenna diodes whose pins the SPEF names
read_db $::env(FLOW_ODB)

# fill, tap and end cells have no timing view, so only they are left out
set removed {}
foreach lib [[::ord::get_db] getLibs] {
    foreach master [$lib getMasters] {
        if {[$master getType] in {CORE_SPACER CORE_WELLTAP ENDCAP ENDCAP_PRE ENDCAP_POST}} {
            lappend removed [$master getName]
        }
    }
}
write_verilog -remove_cells $removed $::env(FLOW_NETLIST)

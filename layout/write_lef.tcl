# LEF abstract of lna_core, read back from its GDS

crashbackups stop
gds read ../gds/lna_core.gds
load lna_core
select top cell

# Pin order, direction and use, as in the schematic
set index 1
foreach {name class use} {
    G input signal
    NF inout signal
    S inout signal
    D output signal
    EN input signal
    LG input signal
    IREF input signal
    VDD inout power
    VSS inout ground
} {
    port $name index $index
    port $name class $class
    port $name use $use
    incr index
}

# Everything but the pins becomes obstruction
lef write lna_core -hide
quit -noprompt

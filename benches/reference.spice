* Bench reference for the IREF pin: a kit PMOS mirror from the reference's own supply
* Long, wide devices keep the copy within about 4 % down to 0.28 V across the output
* (ss, 1.08 V), and the output cannot pull the pin above the supply once it is released.
.subckt iref_mirror set out supply
xmset set set supply supply sg13_lv_pmos w=48u l=1u ng=8
xmout out set supply supply sg13_lv_pmos w=48u l=1u ng=8
.ends iref_mirror

* gracewake_lna top level: the drawn core, four coils, the output resistor, the DC blocks and the input ESD pair
.include coil.spice

.subckt gracewake_lna RFIN RFOUT EN LG LP IREF VDD VSS
xcore G NF S D EN LG LP IREF VDD VSS lna_core

* ESD pair at the RFIN pad. These are kit cells outside the drawn core, like the coils,
* because Magic extracts no device for them. The kit's cornerDIO.lib carries their models.
xesdvdd VDD RFIN VSS diodevdd_2kv
xesdvss VDD RFIN VSS diodevss_2kv

* input match
* Cblk (2.0 pF) is charged with G by the boost at every wake, so it stays small. 2.65
* and 4.55 pF matched better but moved the boost's offset on G and the wake.
xcblk RFIN GI cap_cmim w=36.5e-6 l=36.5e-6
* Lg 2.60 nH re-centres the match with the ESD pair's 55 fF at RFIN. S11 is then worst
* at ff_hot, 5.0 GHz.
xlg GI G coil l=2.60n
* Ls 0.200 nH, not 0.212 nH, keeps the least S21 (ss_hot) with the longer Lg
xls S VSS coil l=0.200n

* neutralisation coil, Cf is in the core
xlf G NF coil l=17.0n

* output L-section; Rd lowers the drain Q so S22 holds across the band. Ld and Cout
* (0.30 pF) set the match's centre, placed so that the slow corners (centre low) and the
* fast corners (centre high) reach the same S22 at the band edges
xld VDD D coil l=2.20n
xrd VDD D VSS rppd w=1e-6 l=2.63e-6 b=0
xcout D RFOUT cap_cmim w=13.6e-6 l=13.6e-6
.ends gracewake_lna

* gracewake_lna top level: the drawn core, four coils, the output resistor and the DC blocks
.include coil.spice

.subckt gracewake_lna RFIN RFOUT EN LG LP IREF VDD VSS
xcore G NF S D EN LG LP IREF VDD VSS lna_core

* input match
xcblk RFIN GI cap_cmim w=36.5e-6 l=36.5e-6
xlg GI G coil l=2.45n
xls S VSS coil l=0.212n

* neutralisation coil, Cf is in the core
xlf G NF coil l=17.0n

* output L-section; Rd lowers the drain Q so S22 holds across the band. Ld and Cout
* (0.30 pF) set the match's centre, placed so that the slow corners (centre low) and the
* fast corners (centre high) reach the same S22 at the band edges
xld VDD D coil l=2.20n
xrd VDD D VSS rppd w=1e-6 l=2.63e-6 b=0
xcout D RFOUT cap_cmim w=13.6e-6 l=13.6e-6
.ends gracewake_lna

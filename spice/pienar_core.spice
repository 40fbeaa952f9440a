* PIENAR core: refloop, ladder and isrc, the one drawn cell
.subckt pienar_core VDDR VDDI VSS VB VBN VBP VBPG VBC VBPI VBPIG C4B C3B C2B C1B C0B DONE DONEB IOUT_CAL IOUT PDB

* Refloop and the ladder sit on VDDR, isrc on VDDI; the top joins them, and the
* start-up bench reads each supply apart. VBPG and VBPIG are the loops' gate
* lines, tied to their diodes at the top and opened by the stability bench.
XREF VDDR VSS VB VBN VBP VBPG VBC PDB pienar_refloop
XLAD VDDR VSS VBPG VBC vsr pienar_ladder
XSRC VDDI VSS VB VBC vsr VBPI VBPIG C4B C3B C2B C1B C0B DONE DONEB IOUT_CAL IOUT PDB pienar_isrc
.ends

* PIENAR calib bench: whole macro, SAR through d_cosim

* REFERENCE
VREFS vrefs 0 0.5

.include calib.inc

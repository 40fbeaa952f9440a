PIENAR model bench: whole macro, SAR through d_cosim, 10 us ramp
* The bench inserts the corner's header and cells here, and then a copy of
* the calib bench's sources, loads and control whose cell includes point at
* this run's cells.

* REFERENCE
VREFS vrefs 0 0.5

.param ramp=10u

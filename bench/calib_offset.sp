PIENAR calib bench with the reference moved by a comparator offset

* REFERENCE
* VREF stands for the comparator's offset, moved by vref_shift, while the
* target stays at 0.5 V times C/T.
VREFS vrefs 0 {0.5 + vref_shift}

.include calib.inc

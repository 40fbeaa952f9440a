* PIENAR top level
.subckt pienar VDD VDDD VSS CLK VREF PD RECAL IOUT DONE CODE4 CODE3 CODE2 CODE1 CODE0

* ANALOG BLOCKS
* pienar_core is the drawn cell. The deck includes spice/pienar_core.spice.
XCORE VDD VDD VSS vb vbn vbp vbp vbc vbpi vbpi c4b c3b c2b c1b c0b done_i doneb_i iout_cal IOUT pdb_i pienar_core
XSTART VDD VSS pd_i pdb_i vb vbn vbp vbc vbpi ready_a porn_a pienar_startup
XCAL VDD VSS iout_cal VREF rst fire cmp_a cmpb_a xb_a yb_a pdb_i pienar_calfe

* SEQUENCER
* pienar_sar is the d_cosim SAR. The deck includes spice/pienar_sar.spice.
XSAR VDDD VSS clk_i ready_i one_i zero_i porn_i recal_i c4_s c3_s c2_s c1_s c0_s done_s integ_s fire_s pienar_sar

* INPUT CELLS
* Every kit cell sits on VDDD, so that the analog blocks' current reads apart
* on VDD. PD stops the clock at the pin, which leaves the SAR and its input
* cells static in power-down.
XCLKA clk_b CLK pd_i VDDD VSS sg13g2_nor2_1
XCLKB clk_i clk_b VDDD VSS sg13g2_inv_1
XRDY ready_i ready_a VDDD VSS sg13g2_buf_1
XPORN porn_i porn_a VDDD VSS sg13g2_buf_1
XPDA pdb_i PD VDDD VSS sg13g2_inv_1
XPDB pd_i pdb_i VDDD VSS sg13g2_inv_1
XREC recal_i RECAL VDDD VSS sg13g2_buf_1

* RESOLVED DECISION
* Each output rises only once the latch holds a decision and both fall in
* precharge, so a repeated decision also gives the SAR an edge.
XONE one_i cmp_a xb_a VDDD VSS sg13g2_and2_1
XZERO zero_i cmpb_a yb_a VDDD VSS sg13g2_and2_1

* OUTPUT CELLS
XB4 c4b c4_s VDDD VSS sg13g2_inv_1
XB3 c3b c3_s VDDD VSS sg13g2_inv_1
XB2 c2b c2_s VDDD VSS sg13g2_inv_1
XB1 c1b c1_s VDDD VSS sg13g2_inv_1
XB0 c0b c0_s VDDD VSS sg13g2_inv_1
XBD done_i done_s VDDD VSS sg13g2_buf_1
XBDN doneb_i done_i VDDD VSS sg13g2_inv_1
XBRST rst integ_s VDDD VSS sg13g2_inv_1
* Two delay cells hold ONE and ZERO high for at least 1 ns after the SAR drops
* FIRE, which the held code needs to load from the decision's own state.
XBFIRE1 fire_d fire_s VDDD VSS sg13g2_dlygate4sd3_1
XBFIRE2 fire fire_d VDDD VSS sg13g2_dlygate4sd3_1

* PINS
XP4 CODE4 c4_s VDDD VSS sg13g2_buf_1
XP3 CODE3 c3_s VDDD VSS sg13g2_buf_1
XP2 CODE2 c2_s VDDD VSS sg13g2_buf_1
XP1 CODE1 c1_s VDDD VSS sg13g2_buf_1
XP0 CODE0 c0_s VDDD VSS sg13g2_buf_1
XPD DONE done_i VDDD VSS sg13g2_buf_1
.ends

* The cells of bench standby
* cam_core, extracted by Magic
.subckt cam_core ml rml vdd vss
.ends
* sense_latch
.subckt sense_latch ml pre_b se match vdd vss
.ends
* sg13g2_buf_2
.subckt sg13g2_buf_2 X A VDD VSS
.ends

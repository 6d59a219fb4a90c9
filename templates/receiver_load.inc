* The load of input_waveform: driver tables: real receiving gates, not a capacitor
* (src/wudel/char/ReceiverLoad.h has the method and why). Two kit inv_1 receivers on their own
* supply, each driving a fanout-of-{{FANOUT}} load (an inv_1 scaled by {{FANOUT}}): ra carries the
* window's first output edge, rb its second. Each point scales them (`alter @<device>[m]`) so that
* each presents the table's load as delay-equivalent capacitance for the edge its pin makes. A
* receiver off duty hangs on rcv_copy, a copy of the output's voltage that draws nothing from it,
* so that it joins the output between the edges (the output settled) without a step. Capacitor
* loads (ramps, the kit's index) keep both off duty, following the output at no cost to it.
* rcv_sa / rcv_sb: 1 on duty, 0 off; each block sets their PWL.
VRCV vrcv 0 {{VDD}}
ERCV rcv_copy 0 {{OUT}} 0 1
VRSA rcv_sa 0 PWL(0 0 1 0)
VRSB rcv_sb 0 PWL(0 0 1 0)
SRA1 {{OUT}} rcv_a rcv_sa 0 rcv_on
SRA2 rcv_copy rcv_a 0 rcv_sa rcv_off
SRB1 {{OUT}} rcv_b rcv_sb 0 rcv_on
SRB2 rcv_copy rcv_b 0 rcv_sb rcv_off
.model rcv_on sw vt=0.5 ron=1 roff=1e12
.model rcv_off sw vt=-0.5 ron=1 roff=1e12
{{RECEIVER_A}}
{{FANOUT_A}}
{{RECEIVER_B}}
{{FANOUT_B}}

* The load of load_model: gates tables: real receiving gates, not a capacitor
* (src/wudel/char/ReceiverLoad.h has the method and why). A kit inv_1 receiver on its own supply,
* driving a fanout-of-{{FANOUT}} load (an inv_1 scaled by {{FANOUT}}). Each output edge is a run of its
* own, and before each run the block scales the receiver (`alter @<device>[m]`) so that it presents
* the table's load as delay-equivalent capacitance for the edge its pin makes in that run.
* rcv_s: 1 on duty (the receiver on the output), 0 off duty (capacitor loads: ramps, the kit's
* index), when the receiver's input is held at ground, away from the output. An open switch is
* 1e18 ohm: at ngspice's 1e12 the on-duty receiver's grounding switch drew 0.35 pA from the output
* at 0.35 V, as much as inv_1 drives early in a slow edge (its delay 3.6x short at 846 us).
* The receivers are the nominal cell in every section: the wrapper's MC_MM_SWITCH=0 shadows the
* section's switch for the devices inside it, so under tt_mm (Monte Carlo) only the characterised
* cell draws a mismatch. A receiver scaled by m would carry one draw for all m copies and put the
* load's variation into the cell's sigma; with tt the wrapper changes nothing.
{{RECEIVER_SUBCKT}}
VRCV vrcv 0 {{VDD}}
VRS rcv_s 0 0
SRA1 {{OUT}} rcv_a rcv_s 0 rcv_on
SRA2 rcv_a 0 0 rcv_s rcv_off
.model rcv_on sw vt=0.5 ron=1 roff=1e18
.model rcv_off sw vt=-0.5 ron=1 roff=1e18
{{RECEIVER_A}}
{{FANOUT_A}}

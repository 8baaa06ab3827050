* D-pin load of the counter's synchroniser flip-flop: the input pair of the
* kit's sg13g2_dfrbp_1 with its sizes, and 1 fF of route. The NMOS source goes
* straight to DVSS; in the flip-flop it sits on a series device that is on
* while RESET_B is high. The whole flip-flop is left out of the loop benches
* because its 34 devices a phase, with no wire loads inside, stall the
* transient at the flip-flop's inner nodes.
.subckt counter_load D DVDD DVSS
XN0 DB D DVSS DVSS sg13_lv_nmos w=420n l=130n
XP1 DB D DVDD DVDD sg13_lv_pmos w=420n l=130n
CW D DVSS 1f
CWB DB DVSS 1f
.ends

# Design failures

Each entry is a failure met while designing, with its cause and the fix that went in.

## Whole loop

- **No DC operating point.** An operating point of fll_top failed in gmin and source stepping, then in the pseudo-transient, at tt and ff_hot. The ring, the latches and the floating start-up node of the bias give several or no stable solutions. The loop benches now start every node from zero with `uic` and ramp AVDD, so no operating point is needed.
- **"Timestep too small" on quiet nets.** Transients aborted near start-up with ngspice naming an EN inverter output (xbias.enb, xvco.enb) as the trouble node. The real cause is nets with almost no capacitance: outputs that only drive gates while sitting at a rail, and inner nodes of starved stacks. Every inner net now carries an estimated wire load of at least 1 fF. With that, the VCO with its bias ran 3 us in 2 s at a 5 ns step, where it had taken 22 s and then aborted.
- **Simulation cost.** The plan assumed about 1 s of ngspice time per SC period. The PSP hv models cost about 30 to 50 us per device and time point, and the ring with level_down gives 36 fast edges a period. The measured cost is in the README.

## bridge

- **C_eff 3.4% high.** The first bridge_ceff run started with `uic`, so VA was still settling from a dip when the averages were taken. The bench now starts from an operating point with VA and VB at AVDD/2 and averages from 80 us, which gives 0.5% at tt.

## level_down

- **Outputs stuck low.** The first channel raised its trip with a diode-connected NMOS under the input device, but the internal node could then never fall below that diode's VGS (0.73 V at tt), which the DVDD inverter reads as high. The channel now uses an NMOS follower (Y = IN - VGS, clipped at DVDD) and two DVDD inverters, which trips with the input near 1.4 V.

## bias

- **Start-up without static current.** A pull-up for the start-up sense node drew 0.3 to 1 uA even at L = 100 um. The start-up node is now precharged high while EN is low and coupled to AVDD by a MOS capacitor for a supply ramp, and it is discharged once VBN conducts, so it draws nothing when running.

## gm_cell

- **Pair starved of headroom.** A unit diode for the PMOS cascode gate left 0.1 V across the pair. A w=0.5u l=8u diode from the tail gives 0.17 to 0.24 V.
- **Unchopped mirror offset.** The weak-inversion NMOS mirror gave 1.85 mV (1 sigma) of input offset that the input chopper does not remove, about 0.7% of period at 3 sigma. A mirror chopper at the NMOS cascode sources cut the residual to 0.015 to 0.026 mV.
- **Chopped gm loss.** A w=80u pair lost 12% of gm under chopping because its gate capacitance is switched at the chopper rate. The pair is w=40u.

## vco

- **Crowbar current.** The first ring spent about as much charge on crowbar current as on its nodes (1.75 uA projected). The starver mirrors are 1:16 and the route estimate 0.5 fF.
- **Slow start at ss_cold.** A wide degeneration resistor with its EN switch at the bottom floated the source node. The switch moved to the drain side and the resistor is 0.5 um wide.
- **Low Kvco/f at ff_hot** (1.8 per volt), from the body effect of the V-to-I device. The drop across the resistor was cut to 0.24 V and W/L to 0.25.
- **Edge spacing error up to 15%.** Mirror diodes and starvers of very different lengths let the ratios drift over corners. Diodes are now L = 4u and starvers L = 2u in 0.3u fingers.
- **Undefined EN-low state.** With P0 held only by ring feedback, the operating point at ss_cold left P0 at 1.44 V drawing 9.6 uA. A hold device pulls P0 high while EN is low.

## clock_gen

- **Too slow to simulate and over its current budget.** The first cut (226 MOS) needed chgtol=1e-16 to run and took about 11 s a TAP period on its own, and drew 2.40 uA at tt against 1.5 uA. It was rewritten with fewer devices and a wire load on every net.
- **Dynamic counter nodes leak at 110 C.** A TSPC-style ripple counter lost its state at ff_hot (about 1.5 V/us of leakage), and HOLD ended after 7 periods. The counter now uses static master-slave toggle stages with weak keepers.
- **Case-insensitive node names.** An inner node named c and the clock port C were one node to ngspice, which shorted the clock into the counter. The nodes were renamed.
- **Still open: the transient stalls.** The cell stops with "timestep too small" 5.3 us into its bench at ff_hot, and inside the whole loop 0.5 to 0.75 us after enable at every corner. Slower gates, a 1 ns maximum step or chgtol=1e-16 get through, at a large CPU cost. The counter stages bring the failure back even when held in reset, and the named node (en, or an EN inverter output elsewhere) is not the cause.
- **Delay element.** A long-channel PMOS used as the delay pulled its node 0.8 V below AVSS by charge injection, with a 2.5x spread over corners, and a minimum NAND on that slow ramp drew 3.7 uA of crowbar current.

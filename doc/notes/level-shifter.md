# Level shifters and input short

## Design

Each of the 41 shifters on afe is a cross-coupled HV PMOS latch (nodes x and xb) with HV NMOS pull-downs, followed by an HV inverter on each latch node that drives out and outb. The pull-down of xb is driven by in, and the pull-down of x by inb, which an LV inverter on dvdd makes. LV devices were chosen for that inverter because it sees only dvdd, and at 1.08 V they switch with more overdrive and less area than HV devices. Its cost is leakage from dvdd at ff_hot (below).

The sizes are set at sf, -40 °C, dvdd 1.08 V and vdda 3.6 V, where the latch PMOS is strongest against the NMOS. There a pull-down (W 1 µm, L 0.45 µm, vgs 1.08 V, vds 1.8 V) sinks 39.4 µA and a latch PMOS (W 0.3 µm, L 4 µm, vsg 3.6 V, vsd 1.8 V) sources 11.7 µA, a ratio of 3.4.

## Safe state without dvdd

While dvdd is absent both pull-downs are off, and the latch alone decides the outputs. An extra NMOS keeper on one latch node, gated by the other node, sets the state:

| cell | keeper | state with dvdd at 0 | used for |
|---|---|---|---|
| lshift | on x, gate xb | out 0, outb vdda | lp, short, DAC and trim bits |
| lshift_set | on xb, gate x | out vdda, outb 0 | pd |

The node with the keeper has a pull-down and the other has none, so as vdda ramps the keeper side is held low. The keeper is off in the state it does not hold, so it adds no static current. The outputs are buffered, so the load on out or outb never reaches the latch nodes and cannot tip the power-up.

## First version and its failure

The first version had no output inverters, and the keeper (W 0.3 µm, L 1 µm) sat directly on out. A bare ngspice power-up at tt (vdda ramped from 0 to 3.6 V in 10 µs, dvdd 0, 20 fF on each output) settled at out 3.37 V and outb 0.83 V, the unsafe state. At ramps of 10 µs and 1 ms the nodes are moved by capacitive coupling from vdda rather than by the subthreshold currents, so the race at low vdda followed the node capacitances and not the keeper. With 100 fF on outb and 1 fF on out, as on a DAC bit that uses outb alone, the first version failed at every corner. A stronger keeper (W 1 µm, L 0.45 µm) alone still failed 16 of 45 runs.

The fix adds the two output inverters, so the latch nodes see equal internal loads, and uses a keeper as strong as a pull-down. All power-up runs below pass with it.

## Results

Every run below is a schematic simulation with the kit's models.

### Corners (signoff bench lshift)

Run with `signoff sim signoff/rovtrack.toml lshift --corner CORNER`. Delays are from the buffered input crossing dvdd/2 to out crossing vdda/2 with 20 fF on each output, the worst of lshift and lshift_set. The static current is the sum of both shifters' vdda and dvdd currents, the larger of the two input states. The on-resistance is that of inshort with on at vdda.

| figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| t_rise_ns | 0.82 | 1.19 | 0.68 |
| t_fall_ns | 4.05 | 4.48 | 4.09 |
| i_static_na (two shifters) | 0.047 | 0.0018 | 9.05 |
| r_on_ohm_0v5 | 406 | 360 | 459 |
| r_on_ohm_1v0 | 503 | 480 | 547 |

At ff_hot the static current is mostly leakage of the LV inverter from dvdd. A copy of the ff_hot bench deck that reads the two supplies apart gave 8.55 nA from dvdd (input high) and 0.51 nA from vdda for the two shifters. For all 41 shifters this is about 175 nA from dvdd and 10 nA from vdda.

### Sizing crossing (bare ngspice)

The bench deck was run in bare ngspice with mos_sf for the HV and LV devices, -40 °C, vdda 3.6 V and dvdd 1.08 V. Two copies of the netlist were also run to show the 2x margin: one with both pull-downs at half width (W 0.5 µm) and one with both latch PMOS at twice the strength (L 2 µm).

| netlist | t_rise_ns | t_fall_ns | i_static_na | outputs |
|---|---|---|---|---|
| as drawn | 1.11 | 3.61 | 0.011 | full swing |
| pull-downs at half width | 2.78 | 5.97 | 0.011 | full swing |
| latch PMOS at twice the strength | 1.22 | 2.26 | 0.011 | full swing |

inshort at this crossing measured 306 Ω at 0.5 V and 353 Ω at 1.0 V.

### Power-up with dvdd at 0 (bare ngspice)

Both cells were powered up with vdda ramped from 0 to 3.0 V and to 3.6 V in 100 ns, 10 µs and 1 ms, dvdd and in at 0, at mos_tt 27 °C, mos_ss -40 °C, mos_ff 105 °C, mos_sf -40 °C and mos_fs -40 °C. Each case was run with three output loads (20 fF on out and outb, 1 fF on out with 100 fF on outb, and the reverse), starting from all nodes at 0 V. The state was read at three times the ramp.

All 90 runs settled in the safe state: lshift at out below 0.05 vdda with outb above 0.95 vdda, and lshift_set the other way round.

## Not run

- A loss of dvdd while vdda stays up was not simulated. The latch then keeps its last state, because no device can tell a missing dvdd from in at 0 without drawing static current. Only the power-up is safe by construction.
- No mismatch (Monte Carlo) power-up was run. The keeper is a full-strength device, not a small imbalance, and the runs above cover the corners only.
- The rppd and capacitor corners do not affect these cells and were left at typical in the bare runs.

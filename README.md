# grucap

grucap is a capacitance-to-digital converter hard IP for a humidity sensor of 1 to 6.8 pF on
IHP SG13G2. It compares two identical relaxation oscillators, one loaded by the sensor (Cx) and
one by an on-chip 2 pF cap_cmim reference (Cref), and counts the edges of one inside a window of
M periods of the other. Process, supply and temperature move both periods alike, so they cancel
in the ratio. Fast mode counts M = 16 periods (an LSB of 125 fF) and fine mode M = 64 (31 fF).
It runs from 0.9 to 1.32 V and 0 to 70 C with no regulator.

```
                     PB, NB   +--------------------- grucap_core -----------------------------+
  EN --> grucap_bias -------->| grucap_osc OSC1 + grucap_trim (TRIM1) ---T1--+                 |
         beta multiplier      | grucap_osc OSC2 + grucap_trim (TRIM2) ---T2--+ grucap_swap ----+--- CX pin --> sensor
         rhigh, start-up      |                                              |  4 TGs         |
                              |                             grucap_cref 2 pF +-- CREF ---------+
                              +-----------+---------------------+---------------------------+
                                     OSC1 |                OSC2 |     grucap_tpbuf x2 --> TP1, TP2
                                          v                     v
  RST_N, EN, START, MODE -->  grucap_ctrl: down-counter (OSC1), up-counter (OSC2), swap decision
  TEST_EN, TEST_SWAP          --> N[9:0], M[6:0], SWAPPED, DONE, ERR;  OSC1_EN, OSC2_EN, SWAP --> core
```

## How it converts

In the direct state OSC1 carries Cx and OSC2 carries Cref. START arms a conversion and
its fall raises both enables together, so both ramps leave reset at the same moment and the
window opens. The window closes on the M-th OSC1 rising edge, and the up-counter holds the
number of OSC2 rising edges before it, so N = floor(M Tx / Tref). If N >= M the conversion ends with DONE.

If N < M the loads are swapped. SWAP rises on the OSC1 edge that reads the count, while that
edge's reset pulse discharges Cx. OSC2 runs on Cx until the next OSC1 edge, and is held in reset
for exactly the OSC1 pulse that opens the swapped window, so both ramps start together as that
pulse ends. The up-counter is preset to 1, which gives N = ceil(M Tref / Tx). The result is then
Cx / Cref = N / M in the direct state and M / N in the swapped one. Both cases put every
quantization error in (-1, 0] LSB.

Each oscillator charges its node T through a cascoded PMOS mirror of the bias current. Its trim
leg adds its current at the cascode's source, so that one cascode drain sits on T. A differential pair compares T with VR, a trip level of 3/7 of VDDA
from a ladder of seven PMOS diodes. When T crosses VR the detector fills a small cap_cmim
(CD), which turns on the reset NMOS until a mirror of the charger current has emptied it
again, so the pulse's share of the period follows the MIM corner. The period is
T = (C + Cp) VT / I + td, and everything that does not cancel in the ratio shows up as an offset
C0 = Cp + I td / VT in both oscillators. The detector's tail runs whenever EN is high, and the
ladder draws its few nA from VDDA at all times, because at the slow corner it takes
milliseconds to settle VR again once it has been let go.

## Pins

| Pin | Direction | Function |
| --- | --- | --- |
| VDDA, VDDD, VSS | supply | analog and logic supplies (same range, tied at the system), ground |
| CX | analog | sensor terminal; the sensor's other terminal is VSS |
| EN | input | bias on; START is ignored while EN is low, and EN falling ends a conversion and clears the result |
| RST_N | input | asynchronous reset of the logic |
| START | input | a rising edge arms a conversion, which starts when START falls; high for at least 1 us; ignored while a conversion runs, including a rise before DONE |
| MODE | input | 0 is fast (M = 16), 1 is fine (M = 64), read when START falls |
| TRIM1[3:0], TRIM2[3:0] | static input | charger trim codes, 1000b is mid-scale |
| TEST_EN, TEST_SWAP | static input | TEST_EN runs both oscillators to TP1 and TP2, with the swap matrix as TEST_SWAP sets it |
| N[9:0], M[6:0], SWAPPED | output | the result: Cx/Cref = N/M, or M/N when SWAPPED is high; valid while DONE is high and settled at least one oscillator period before DONE rises, so it can be sampled on the DONE edge; N is at most 260, so N[9] stays low |
| DONE, ERR | output | result valid; ERR marks a count past the range of its pass (4M+4 direct, 3M+1 swapped, which an open sensor reaches) or a stopped oscillator |
| TP1, TP2 | output | oscillator test pins, low while TEST_EN is low |

Wait the start-up time after EN rises before the first START. START must stay high for at
least 1 us. The oscillators stay off from DONE, or from RST_N falling, until START falls, so the
reset pulses discharge Cx fully.

## Results

The whole-IP benches run the core as Magic extracts it from layout/grucap_core.tcl, with the
bias and the test-pin buffers on their schematics and the logic in d_cosim through kit standard
cells. The corners are typ (tt, 1.2 V, 27 C), slow (ss, 0.9 V, 0 C, wcs) and fast (ff, 1.32 V,
70 C, bcs). Each figure names the bench and its source. The extracted figures, the model's,
the flow's (logic area and power included) and logic_path's come from `signoff run
signoff/grucap.toml` and `signoff run signoff/grucap_core.toml` in CI on a clean clone of
commit 0914c61, on the core with the timing node's cluster under the swap matrix. The model's
figures at slow rest on the seeded operating point of the chargers (see the failure note on the
model leaf's operating point). The schematic figures come from `signoff run signoff/grucap.toml` at commit 8249989,
before the core was drawn in, with every leaf on its schematic with estimated wire loads; the
oscillator then had a 15 fF timer cap where it now has 58 fF (the crossings of the ranges give
the present oscillator on its schematic).

| Row | Limit | typ | slow | fast | Bench, source |
| --- | --- | --- | --- | --- | --- |
| inl_fast, INL of four fast conversions | 1.5 LSB | 0.38 | 0.45 | 0.78 | convert, extracted layout |
| function_typ and function_all, error at 4.7 pF | 4 LSB | 2.41 | 1.86 | 2.73 | convert, extracted layout |
| conv_time, fast conversion at 6.8 pF | 1500 us | 618 | 710 | 372 | convert, extracted layout |
| power, analog power at 4.7 pF | 8 uW | 2.61 | | | convert, extracted layout |
| inl_fast | 1.5 LSB | 0.02 | 0.69 | 0.67 | convert, schematic |
| function_typ and function_all | 4 LSB | 1.41 | 1.86 | 2.73 | convert, schematic |
| conv_time | 1500 us | 617 | 723 | 372 | convert, schematic |
| power | 8 uW | 2.56 | | | convert, schematic |
| gain rows, ratio gain at the corner's supply | reported | 0.9498 | - | 0.9429 | ratio_gain, schematic |
| ratio gain at 0.9 V and 1.32 V | reported | 0.9463, 0.9506 | - (1.32 V) | 0.9302 (0.9 V) | ratio_gain, schematic |
| mismatch_untrimmed, sigma over 30 seeds | reported | 1.20 % | | | trim, schematic |
| mismatch_trimmed, worst of 30 seeds | 0.3 % | 0.23 % | | | trim, schematic |
| gain rows | reported | 0.9320 | 0.9271 | 0.9130 | ratio_gain, extracted layout |
| ratio gain at 0.9 V and 1.32 V | reported | 0.9226, 0.9332 | 0.9448 (1.32 V) | 0.9040 (0.9 V) | ratio_gain, extracted layout |
| mismatch_untrimmed, sigma over 30 seeds | reported | 1.12 % | | | trim, extracted layout |
| mismatch_trimmed, worst of 30 seeds | 0.3 % | 0.208 % | | | trim, extracted layout |
| bias_startup, from a supply ramp and from EN | 100 us | 9.4 | 15.9 | 6.8 | startup, schematic |
| logic_bench and logic_reset | 0 | 0 and 0 | | | logic, RTL in Icarus |
| noise_fine, fine mode at 4.7 pF, rms without quantization (estimate) | 8 fF | 0.69 | 1.69 | 0.70 | model, extracted layout and leaf schematic |
| inl_fine, fine-mode INL over 24 loads (stretch) | 1.5 LSB | 0.97 | 0.90 | 0.62 | model, extracted layout |
| model_agreement, model against four fast conversions | 1 LSB | 0 | 0 | 1 | model_check, extracted layout |
| flow_setup, worst setup slack of slow_1p08V_125C and fast_1p32V_m40C | 0 ns | 97.77 | | | flow |
| flow_hold, worst hold slack of both | 0 ns | 0.182 | | | flow |
| flow_drc, violations after detailed routing | 0 | 0 | | | flow |
| logic_power over a 4.7 pF conversion (typ_1p20V_25C) | reported | 0.322 uW | | | flow |
| logic_area | reported | 5186 um² | | | flow |
| gate_bench and gate_reset, the logic bench on the routed netlist | 0 | 0 and 0 | | | flow, gates in Icarus |
| logic_path_margin, worst domain path against its 100 ns half period | 0 ns | 99.03 | 97.08 | 99.35 | logic_path, kit cell netlists |

The codes at 1.0, 2.2, 4.7 and 6.8 pF on the extracted core are 9.85, 19, 37 and 53 LSB at
typ, 9.48, 17, 34 and 48 at slow, and 10.67, 20, 41 and 57 at fast (the 1.0 pF conversion
swaps at every corner). Every oscillator edge of these runs came at its trip level. The error
at 4.7 pF is the offset C0 of both oscillators, which pulls every code towards M: about 147 fF
at typ on the extracted core against 103 fF on the schematic. Every device on T now sits in a
cluster under the swap matrix, so T1 and T2 carry 14.3 and 15.0 fF of wiring, and CREF 46.2 fF,
most of it inside the Cref array (see the core layout note).

The ratio gain spread misses its 1% goal. On the extracted core it reaches -3.0% at fast and
0.9 V against typ, and +1.4% at slow and 1.32 V; on the schematic -2.0% at fast and 0.9 V. The
fixed part of C0 moves the gain by about 0.7% against the MIM corner, and the rest is the delay
of the detector and the pulse timer, which grows at low supply and at fast. The floorplan took
some 65 fF of wiring out of C0 at typ, but C0 still spans 63 fF over the seven points (see the
failure note on the ratio gain spread, which records the floorplan and the pulse timers and
detectors tried on the schematic). The extracted gains come from ratio_gain, with Tref taken
over at least four OSC2 periods inside five OSC1 periods (at slow with 2.2 pF five OSC1 periods
hold only four whole OSC2 periods).

The trim procedure holds CX at VSS, so that only the Cref-loaded oscillator runs, and
measures each state's period at its test pin over four cycles from the second edge after
TEST_EN, each state in a run of its own from power-up (see the failure note on the trim
residual). The mismatch rows hold for that reading, and the datasheet's Trim section says how
the procedure's other readings differ on the drawn core. The coupling bench measures how far a
reset of the Cx-loaded oscillator moves the Cref-loaded period that holds it: up to 0.323% at
fast, 0.201% at typ and 0.195% at slow against the plan's 0.1% (coupling, extracted layout). The
path left is the 3.9 fF across the open swap switches, and the row stands open in
signoff/pending. Each reset's charge comes back along the next ramp, so the count at the close
of a window moves by far less (0.002 LSB on the previous floorplan; see the note on coupling).

`signoff run signoff/grucap_core.toml` gives no DRC violation, an LVS match, 29753 um² against
a budget of 30000 um², inl_core of 0.015, 0.081 and 0.170 LSB at typ, slow and fast (core
bench, extracted layout), and the planted cref_via fault caught by LVS. It ends SIGNOFF OPEN
on the coupling row alone.

With EN high and no conversion the analog supply draws 1870 nA at typ, most of it in the two
detector tails. With EN low it draws 19.2 nA at typ, 1.07 nA at slow and 366 nA at fast
(standby, extracted layout), the tails' leakage and the trip ladders' design current.

The block benches that no row uses (osc_block, osc_trip, osc_coupling, swap_ron, standby,
shorted, one) run through `signoff sim` and `make crossings`. The note Crossings of the ranges in doc/ records the
block benches at the crossings of the ranges.

The same benches run on the core's SPICE level and its leaves' schematics, with the
estimated wire loads, through `signoff sim signoff/grucap.toml --schematic -D
core_schematic=spice/grucap_core.spice BENCH`, or `make typ CORE=schematic`.

## Model

model/grucap_model.py follows the architecture's equations. Each oscillator's period is
T = (C + Cp) VT / I + td, with its own charge current I, trip level VT, parasitic Cp on the sensor and
on the Cref path, and delay td (the detector's delay and the reset pulse), so that it adds
C0 = Cp + I td / VT to its load. The logic's edge counts come out exactly: in the direct state
OSC2's edges strictly before OSC1's M-th edge (a floor), in the swapped state the preset of 1
and OSC2's edges before OSC1's M-th period ends (N a ceiling, so the code M*M/N also lies below
the exact one), with the advance of each oscillator's first edge on one whole period from its
start.

The command bench `model` takes its parameters from block runs at the corner that it runs at,
through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and reads nothing that another bench wrote:

- the oscillator leaf on its own bias (schematic): the static trip level and VR, the charge
  current with T held, and .noise of the detector next to its trip and of the charger, with a
  second charger on the same bias, so that the noise of the difference of the two currents
  gives each charger's own noise and the rest is the bias's, which both share;
- the rhigh resistor alone, whose .noise must give 4kTR, or the bias noise would be silent;
- the macro with the extracted core held in the direct and the swapped state at 1.0 and 2.2 pF
  for four edges of each oscillator, each edge checked at its trip level, and the direct state
  at the other end of the supply range.

From the edges it fits VT / I from the slope of the period against the load, td as the period
less the ramp to the trip level, Cp from what is left, and the advances. It prints the codes of
24 loads from 1 to 6.8 pF in fast and fine mode, the endpoint INL of both with and without
quantization, the parameters of both oscillators, the ratio gain at both supply ends, and
noise_fine_ff. The jitter is an estimate, since ngspice has no periodic noise analysis and its
devices are silent in transient: the charger's current noise (white and flicker, the whole
spectrum) is averaged over the window, the detector's input noise is sampled at each trip
(alike for every trip of a window below half the trip rate, independent above it), and the
reset leaves kT/C on T. Noise below 100 Hz is left out as drift. Each oscillator's own noise
is independent of the other's. The bias noise, which at typ is most of a charger's noise at
100 Hz, moves both ramps alike over the same window and cancels in the ratio, except for the
difference of the two oscillators' ramp shares of their periods, since the delays do not
scale with it.

The command bench `model_check` runs convert's four fast conversions (1.0, 2.2, 4.7 and
6.8 pF) and the model from its own block runs at the same corner, and prints the largest code
difference.

| Figure | Limit | typ | slow | fast | Bench, source |
| --- | --- | --- | --- | --- | --- |
| noise_fine, rms at 4.7 pF in fine mode without quantization (estimate) | 8 fF | 0.69 | 1.69 | 0.70 | model, extracted layout and leaf schematic |
| inl_fine, endpoint INL of 24 fine conversions (stretch) | 1.5 LSB | 0.97 | 0.90 | 0.62 | model, extracted layout |
| fast-mode INL of the same 24 loads | reported | 0.74 | 0.86 | 0.88 | model, extracted layout |
| INL without quantization, fine mode | reported | 0.150 | 0.092 | 0.055 | model, extracted layout |
| model_agreement, largest code difference at four loads | 1 LSB | 0 | 0 | 1 | model_check, extracted layout |
| C0 of OSC1 and OSC2 on the sensor path | reported | 102, 109 fF | 161, 158 fF | 103, 99 fF | model, extracted layout |
| gain mismatch of the two oscillators (VT / I) | reported | +0.15 % | -0.33 % | -0.18 % | model, extracted layout |
| rms of a 64-period window of OSC1 at 4.7 pF, own noise | reported | 101 ppm | 239 ppm | 105 ppm | model, extracted layout and leaf schematic |

At typ the 64-period window at 4.7 pF takes 77 ns rms from the charger's own noise, 127 ns from
the detector and 10 ns from the reset; at slow the detector's 386 ns is the largest. The
charger's own noise is 0.50 pA/rtHz at 100 Hz at typ, against 0.91 pA/rtHz that the bias adds
to both chargers alike. Taking both chargers as independent gave 0.96 fF at typ on the previous
floorplan. The INL with quantization is that of the floor and the ceiling of the counts;
without them it stays under 0.15 LSB. These figures come from model and model_check at each
corner in the runs named under Results; `make model CORNER=slow` prints the transfer, INL and
noise at one corner with the paths of its two plots.

The planted fault pulse_sink (tests/faults/osc_pulse_sink.patch) draws the pulse timer's sink
MNM of both oscillators with 12 um fingers where they have 4 um, in the layout and the
schematic alike. The reset pulse falls from 121 ns to 24 ns at typ, too short to empty the
larger sensors through their series resistance, so their periods shorten where the model, fitted
at 1.0 and 2.2 pF, does not foresee it: model_check reads 9 LSB at typ (the model 53 and 37 at
6.8 and 4.7 pF, the transistors 44 and 35) and 16 LSB at fast (`signoff sim` of model_check on
a patched copy of the cluster floorplan); `signoff run` plants it in a copy and needs model_agreement to fail there. noise_fine has no
planted fault. A screening run outside the benches (the model bench's leaf deck at typ with
each device of grucap_osc in turn ten times wider, narrower, longer or shorter, doubled, or at
the kit's default length of 0.13 um, its noise put through the model's equations with the typ
fit) gave at most 3.9 fF, for the charger at 0.13 um, so no single sizing slip of the
oscillator that it tried takes that row past its 8 fF.

## Logic flow

grucap_ctrl goes through the stock ORFS flow on sg13g2_stdcell with `flow/run.sh`, from
synthesis to the routed GDS, under build/flow (or the folder given). flow/config.mk sets the
slow and fast Liberty corners, a hold margin of 0.1 ns, the kit's fanout limit on the clock
trees, and routing tracks on the cells' grid. flow/grucap_ctrl.sdc gives each of START, OSC1
and OSC2 its shortest period, with the oscillators high for the shortest reset pulse of 100 ns,
which is then the budget of every path from the rising to the falling edge of OSC1. The three
clocks are asynchronous groups, every crossing between them is bounded at 100 ns without
clock latency, and every timing check carries a 5% derate early and late.

The flow bench (`benches/flow.py`, `make flow`) runs the flow, then times the routed database
in OpenSTA with one Liberty corner loaded at a time and the flow's extracted parasitics, and
prints the worst of the two corners. Power comes from the typical Liberty (1.2 V, 25 C) over
one fast conversion at 4.7 pF. The routed netlist runs that conversion in Icarus
(tb/grucap_power_tb.sv, with OSC1 at 25 us on Cx and OSC2 at 11 us on Cref, which gives
N = 36), and OpenSTA takes the activity of every net from its VCD between START and DONE. The
cell models have no delays, so glitch power is left out. The routed netlist then runs the logic
testbench in Icarus on the kit's cell models through `LOGIC_NETLIST=... bash benches/logic.sh`.

| Figure (flow bench, `signoff sim signoff/grucap.toml flow`) | slow_1p08V_125C | fast_1p32V_m40C |
| --- | --- | --- |
| setup slack, including recovery | 97.77 ns | 99.07 ns |
| hold slack, including removal | 0.431 ns | 0.182 ns |
| route violations | 0 | |
| cells, cell area | 339, 5186 um² | |
| gate_failures, gate_unknown_outputs | 0 and 0 (78 cases) | |

The kit's cell models carry zero delays, so the gate-level run shows that synthesis and the
flow kept the function and the reset, and says nothing of hazards that need real delays. The
same bench was also run once outside the flow bench with SDF delays of the routed design from
OpenSTA (conditional arcs taken out, which Icarus cannot read). With the fast_1p32V_m40C delays
36 cases miss, every one only on the swap-sequence checks, which expect SWAP and OSC2_EN to
move at the exact time of the OSC1 edge, while every N, M, SWAPPED, ERR and DONE is right. With
the slow_1p08V_125C delays DONE falls 1.26 ns after START, later than the bench's check 1 ns
after START, and the outputs take longer than the 1 ns that the reset test waits, so the bench
loses step with the conversions and 63 cases miss. Both are the bench's own timing, which
assumes gates without delay, and not a hazard of the netlist. In the synthesised netlist OSC1
reaches OSC2_EN through one NAND with hold2 and then an a21o with the clear and TEST_EN, and
each flop of the conversion ticket reaches the clear through a chain of two-input gates with no
reconvergence, so a single edge cannot glitch either one.

The worst setup is the recovery of `opened` in the OSC1 half cycle: fin1 toggles on the rising
edge, and the clear it raises reaches `opened` through an XNOR, an AND and two fanout buffers.
The Liberty ends at 1.08 V, so the logic_path deck runs that path on the kit's cell netlists
(clock-to-Q of the launching flop, each gate with the next cell and the rest of its routed
load, the capturing flop's RESET_B as the last load) at each corner, against the 100 ns
reset pulse. `make logic_path` writes the deck again from the last `make flow`, and the flow
bench prints logic_path_current = 0 when the committed deck no longer matches the routing.
Besides the specification's rows, signoff/grucap.toml holds rows of its own on these figures:
gate_bench and gate_reset (at most 0), logic_path_margin (at least 0 ns at every corner) and
logic_path_current (1).

| logic_path (`signoff sim signoff/grucap.toml logic_path`) | typ | slow (ss, 0.9 V, 0 C) | fast |
| --- | --- | --- | --- |
| delay from the flop's clock to RESET_B | 0.966 ns | 2.924 ns | 0.652 ns |
| margin against the 100 ns pulse | 99.03 ns | 97.08 ns | 99.35 ns |

The deck leaves out the capturing flop's recovery time and the clock skew, which are 0.31 ns
and 0.06 ns at slow_1p08V_125C. At ss, 1.08 V and 0 C (`--corner slow --at vdd=1.08`) the deck
gives 1.59 ns, against 1.62 ns that OpenSTA times at slow_1p08V_125C before the derate.

## Using it

The project needs the machine's tools: ngspice 45 with d_cosim, xschem, Icarus Verilog, the
IHP SG13G2 PDK under `$PDK_ROOT`, OpenROAD and Yosys with ORFS under `$FLOW_HOME`, and
`signoff`, the sign-off command, which judges every row of the specification. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that
ends `SIGNOFF OPEN` still has rows in `signoff/pending`.

```
make typ CX=4.7p MODE=fast    # one conversion on transistors at the typical corner, with its
                              # last OSC1 edge and simulated time every 30 s while it runs
make check                    # the test command: pytest, then signoff run on every configuration
```

Other targets: `make netlist` (leaf netlists from xschem into build/netlist), `make rtl` (the
d_cosim image of the logic), `make logic` (the logic testbench in Icarus), `make flow` (the
OpenROAD flow of the logic and its figures), `make corners` (the
transistor benches at every corner) and `make mc SEEDS=30` (the trim procedure over mismatch
seeds). `make layout` draws the core in Magic into build/layout. `make model CORNER=slow`
runs the model bench at one corner (typ unless given) and prints the model's fast and fine
transfer, INL and noise with the paths of its plots.

`make datasheet` writes doc/datasheet.md and its plots. It reads the sign-off run in
build/signoff/grucap, or the run folders given as `RUN="DIR ..."`, keeps every figure that it
uses in doc/datasheet_record.csv with its bench, corner, source and run, and renders the
document from that record. Without a run folder it renders the committed record again. The
committed record holds partial runs (startup at every corner, the logic bench, and ratio_gain
at typ at its three supplies), so the datasheet reads "not in this run" wherever the other
figures belong until it is regenerated after a whole `signoff run signoff/grucap.toml`.

## Layout of the repository

| Folder | Contents |
| --- | --- |
| xschem/ | leaf schematics |
| spice/ | grucap_core and grucap, the SPICE levels above the leaves |
| rtl/ | grucap_ctrl and its d_cosim wrapper |
| flow/ | the ORFS configuration, SDC and flow script of grucap_ctrl |
| layout/ | the Magic script that draws grucap_core |
| model/ | the Python model of the two oscillators and their edge counts |
| tb/ | the logic testbench and its reference model |
| benches/ | ngspice decks and the scripts that run or read them |
| grucap_measure/ | the measurements that the benches' scripts compute |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, planted faults and test inputs |
| doc/ | the datasheet with its template, record and generator, the design review table, the core layout and notes on design failures |

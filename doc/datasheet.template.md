<!-- Template of doc/datasheet.md: make datasheet fills in the figures of the record. -->
# grucap capacitance-to-digital converter

grucap converts a humidity sensor of 1.0 to 6.8 pF to a digital ratio against an on-chip
2 pF reference, on IHP SG13G2. Two identical relaxation oscillators run side by side, one
loaded by the sensor (Cx) and one by a cap_cmim array (Cref). The logic counts the edges of one
oscillator inside a window of M periods of the other, and process, supply and temperature move
both periods alike, so they cancel in the ratio. Fast mode counts M = 16 periods, which gives an
LSB of Cref / 16 (about 125 fF), and fine mode counts M = 64 (about 31 fF). The IP runs from 0.9
to 1.32 V and 0 to 70 C without a regulator, and hands over the raw counts N and M and a swap
flag. The absolute value of Cref, and the gain and offset of the oscillators, are left to the
system's humidity calibration.

Every measured figure in this datasheet comes from a sign-off run, and each says which bench,
corner, run and source (the model, the schematic, the extracted core or the flow) it comes
from. A figure that the runs behind this datasheet do not hold reads "not in this run". The
runs are listed at the end.

## Block diagram

```
                         PB, NB   +--------------------------- grucap_core ------------------------+
  EN ---> grucap_bias ----------->|  OSC1: grucap_osc + grucap_trim (TRIM1) --- T1 --+              |
          beta multiplier         |  OSC2: grucap_osc + grucap_trim (TRIM2) --- T2 --+ grucap_swap -+--- CX
                                  |                                                 |  4 TGs       |
                                  |                          grucap_cref, 2 pF --- CREF -----------+
                                  +-------------+--------------------+-----------------------------+
                                           OSC1 |               OSC2 |          grucap_tpbuf x2 ---> TP1, TP2
                                                v                    v
  RST_N, EN, START, MODE,  ----> grucap_ctrl: down-counter on OSC1, up-counter on OSC2, swap decision
  TEST_EN, TEST_SWAP             ---> N[9:0], M[6:0], SWAPPED, DONE, ERR
                                 ---> OSC1_EN, OSC2_EN, SWAP to the core
```

Each oscillator charges its timing node T from a cascoded PMOS mirror of the bias current, with
a 4-bit trim leg beside it. A differential detector compares T with a trip level of 3/7 of VDDA,
and at the trip a short reset pulse, timed by a small MIM capacitor, empties T again. The swap
matrix connects CX to T1 and Cref to T2 in the direct state, and the other way round when SWAP
is high. The logic runs on its three clocks (START, OSC1 and OSC2) and has no system clock.

## Pins

| Pin | Direction | Level | Function |
| --- | --- | --- | --- |
| VDDA | supply | 0.9 to 1.32 V | analog supply of the bias, the core and the test-pin buffers |
| VDDD | supply | equal to VDDA | logic supply, tied to VDDA in the system |
| VSS | ground | 0 V | common ground |
| CX | analog | 0 V to the trip level | sensor terminal, the sensor's other terminal is VSS |
| EN | input | CMOS, VDDA | bias on; while EN is low START is ignored, and EN falling ends a conversion and clears the result |
| RST_N | input | CMOS, VDDD | asynchronous reset of the logic, active low |
| START | input | CMOS, VDDD | the rising edge arms a conversion and the falling edge starts it |
| MODE | input | CMOS, VDDD | 0 for fast mode (M = 16), 1 for fine mode (M = 64), read as START falls |
| TRIM1[3:0], TRIM2[3:0] | static input | CMOS, VDDA | charger trim of OSC1 and OSC2, 1000b is mid-scale |
| TEST_EN | static input | CMOS, VDDA | runs both oscillators to TP1 and TP2 and blocks conversions |
| TEST_SWAP | static input | CMOS, VDDD | sets the swap matrix while TEST_EN is high |
| N[9:0] | output | CMOS, VDDD | count of the last pass, at most 260, so N[9] stays low |
| M[6:0] | output | CMOS, VDDD | window length of the conversion, 16 or 64 |
| SWAPPED | output | CMOS, VDDD | high when the result comes from the swapped pass |
| DONE | output | CMOS, VDDD | result valid |
| ERR | output | CMOS, VDDD | the count left the range of its pass, or an oscillator stopped |
| TP1, TP2 | output | CMOS, VDDA | OSC1 and OSC2 while TEST_EN is high, low otherwise |

The logic inputs drive standard-cell inputs, and the result pins are standard-cell outputs. No
input threshold or output drive was characterized. The testbenches drive every input from 0 V
or the supply through 1 kOhm with 10 ns edges, and load TP1 and TP2 with 5 pF.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
| --- | --- | --- | --- | --- |
| VDDA, VDDD | 0.9 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| Sensor capacitance Cx | 1.0 | | 6.8 | pF |
| Sensor series resistance | | 1 | | kOhm |
| Pad capacitance at CX (Cpad) | | 252 | | fF |

The sensor in every bench is an ideal Cx behind 1 kOhm, on a pad of the kit's diodevdd_2kv and
diodevss_2kv with 200 fF of wiring. Cpad is that pad's total at 0.4 V at the typical corner.
The benches run at three corners, typ (tt, 1.2 V, 27 C), slow (ss, 0.9 V, 0 C, wcs passives)
and fast (ff, 1.32 V, 70 C, bcs passives). The ratio gain is also taken at the other end of the
supply range at each corner.

## Transfer function

The period of each oscillator is T = (C + Cp) VT / I + td, where C is its load, Cp the parasitic
capacitance of its timing node, VT the trip level, I the charge current and td the delay of
the detector and the reset pulse. Whatever does not cancel between the two oscillators acts as
an offset capacitance C0 = Cp + I td / VT on each load.

START falling opens the direct window, with OSC1 on CX and OSC2 on Cref. The window closes on
the M-th OSC1 rising edge, and N counts the OSC2 rising edges before it, so
N = floor(M Tx / Tref). If N >= M the conversion ends there with SWAPPED low. If N < M the loads
are swapped, and a second window of M periods of the Cref-loaded OSC1 counts the Cx-loaded
OSC2 from a preset of 1, so N = ceil(M Tref / Tx), and SWAPPED is high. The swap happens when
Cx + Cpad is below Cref, which with the bench's pad means Cx below about 1.76 pF.

| SWAPPED | Cx / Cref | Code in LSB |
| --- | --- | --- |
| 0 | N / M | N |
| 1 | M / N | M² / N |

In both states the code is close to

    code = M (Cx + Cpad + C0) / (Cref + C0)

and the quantization error lies in (-1, 0] LSB, because both oscillators leave reset together
at the opening of each window. For example, a direct result of N = 36 with M = 16 is a code of
36 LSB and a ratio of 2.25, while a swapped result of N = 25 is 16² / 25 = 10.24 LSB. The system
recovers Cx as code (Cref + C0) / M - Cpad - C0, so C0 enters as a gain of Cref / (Cref + C0)
and an offset, and both are taken out by the humidity calibration together with the tolerance
of Cref. The ratio gain in the table of electrical characteristics measures Cref / (Cref + C0),
and the model gives C0 of each oscillator.

| Cx (pF) | Code typ | Code slow | Code fast | Time typ (us) | Time slow (us) | Time fast (us) |
| --- | --- | --- | --- | --- | --- | --- |
| 1.0 | {{value convert.code_1 typ #4}} | {{value convert.code_1 slow #4}} | {{value convert.code_1 fast #4}} | {{value convert.tconv_us_1 typ}} | {{value convert.tconv_us_1 slow}} | {{value convert.tconv_us_1 fast}} |
| 2.2 | {{value convert.code_2 typ #4}} | {{value convert.code_2 slow #4}} | {{value convert.code_2 fast #4}} | {{value convert.tconv_us_2 typ}} | {{value convert.tconv_us_2 slow}} | {{value convert.tconv_us_2 fast}} |
| 4.7 | {{value convert.code_3 typ #4}} | {{value convert.code_3 slow #4}} | {{value convert.code_3 fast #4}} | {{value convert.tconv_us_3 typ}} | {{value convert.tconv_us_3 slow}} | {{value convert.tconv_us_3 fast}} |
| 6.8 | {{value convert.code_4 typ #4}} | {{value convert.code_4 slow #4}} | {{value convert.code_4 fast #4}} | {{value convert.tconv_us_4 typ}} | {{value convert.tconv_us_4 slow}} | {{value convert.tconv_us_4 fast}} |

The codes and conversion times above are fast-mode conversions on transistors, from
{{from convert.code_1}}. An ideal converter with C0 = 0 would give 39.4 LSB at 4.7 pF.

{{plot fast}}

{{plot fine}}

## Timing

EN starts the bias. The first conversion must not start (START falling) before the bias has
settled, and we recommend waiting 100 us, the bound that the specification sets on start-up.
The measured times are in the table below. START must then be high for at least 1 us, which
discharges both timing nodes and settles the arming flop. A START that rises while a
conversion runs, including one just before DONE, is ignored.

Both oscillators stay off from DONE, or from RST_N falling, until START falls. START may
therefore rise right after DONE or after the release of RST_N. The logic testbench starts
conversions 0.5 ns after DONE and 0.5 ns after a reset release and reads exact counts (RTL in
Icarus), and the whole-IP benches raise START 1 us after RST_N.

N, M, SWAPPED and ERR settle at least one oscillator period before DONE rises, so they can be
sampled on the rising edge of DONE. They stay valid while DONE is high, and DONE stays high
until the next conversion starts, until RST_N falls or until EN falls.

A direct conversion lasts about M + 3 periods of the Cx-loaded oscillator, because the close of
the window is handed to the OSC2 domain and back before DONE. A swapped conversion adds a
window of M reference periods to the direct pass, so the conversion at 1.0 pF takes about as
long as the one at 6.8 pF. The table in the previous section gives the conversion time at each
Cx and corner, and the plot below gives the periods.

| Parameter | Min | Typ | Max | Unit | Source |
| --- | --- | --- | --- | --- | --- |
| Bias start-up after EN rises, supply settled | {{row startup.tstart_en_us ramp=1e-05}} | us | {{from startup.tstart_en_us ramp=1e-05}} |
| Bias start-up after a 10 us supply ramp, EN tied high | {{row startup.tstart_ramp_us ramp=1e-05}} | us | {{from startup.tstart_ramp_us ramp=1e-05}} |
| Bias start-up after a 1 ms supply ramp, EN tied high | {{row startup.tstart_ramp_us ramp=0.001}} | us | {{from startup.tstart_ramp_us ramp=0.001}} |
| START high time | 1 | | | us | logic testbench, RTL in Icarus |
| DONE or RST_N rising to START rising | 0.5 | | | ns | logic testbench, RTL in Icarus |
| Fast conversion at 6.8 pF, START falling to DONE | {{row convert.tconv68_us}} | us | {{from convert.tconv68_us}} |

The start-up times run from the supply at 90 % (or from the last EN edge) until the reference
current stays within 2 % of its settled value.

{{plot period}}

## Electrical characteristics

Min and max are taken over the corners that the runs hold, each marked with its corner. The
specification column gives the specification's limit where it sets one.

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| INL, endpoint fit, with quantization | fast mode, Cx = 1.0, 2.2, 4.7, 6.8 pF | {{row convert.inl_lsb}} | LSB | at most 1.5 | {{from convert.inl_lsb}} |
| Code error against M (Cx + Cpad) / Cref | fast mode, Cx = 4.7 pF | {{row convert.err47_lsb}} | LSB | at most 4 | {{from convert.err47_lsb}} |
| Ratio gain, slope of Tx / Tref against Cx / Cref | 2.2 to 6.8 pF, the corner's supply | {{row ratio_gain.gain #4}} | | within 1 % of typ | {{from ratio_gain.gain}} |
| Ratio gain | 2.2 to 6.8 pF, 0.9 V | {{row ratio_gain.gain vdd=0.9 #4}} | | within 1 % of typ | {{from ratio_gain.gain vdd=0.9}} |
| Ratio gain | 2.2 to 6.8 pF, 1.32 V | {{row ratio_gain.gain vdd=1.32 #4}} | | within 1 % of typ | {{from ratio_gain.gain vdd=1.32}} |
| Cref at the corner | from the kit's MIM corner | {{row ratio_gain.cref_pf #4}} | pF | | {{from ratio_gain.cref_pf}} |
| Reference period Tref | direct state | {{row ratio_gain.tref_us_2}} | us | | {{from ratio_gain.tref_us_2}} |
| Sensor period Tx | Cx = 6.8 pF | {{row ratio_gain.tx_us_3}} | us | | {{from ratio_gain.tx_us_3}} |
| Offset capacitance C0 of OSC1 | | {{row model.c0_ff_1}} | fF | | {{from model.c0_ff_1}} |
| Offset capacitance C0 of OSC2 | | {{row model.c0_ff_2}} | fF | | {{from model.c0_ff_2}} |
| INL, endpoint fit | fast mode, 24 loads from 1 to 6.8 pF | {{row model.fast_inl_lsb}} | LSB | | {{from model.fast_inl_lsb}} |
| INL, endpoint fit | fine mode, 24 loads from 1 to 6.8 pF | {{row model.inl_fine_lsb}} | LSB | at most 1.5 (stretch) | {{from model.inl_fine_lsb}} |
| Model code against transistors | fast mode, the four Cx of convert | {{row model_check.code_diff_lsb}} | LSB | within 1 | {{from model_check.code_diff_lsb}} |
| Bias reference current | | {{row startup.iref_na ramp=1e-05}} | nA | | {{from startup.iref_na ramp=1e-05}} |

The ratio gain spread is the largest departure of a ratio gain from the one at typ and 1.2 V,
over every corner and supply of the runs. It is {{spread ratio_gain.gain}} against the
specification's goal of 1 % ({{from ratio_gain.gain *}}).

### Oscillator mismatch and trim

| Parameter | Conditions | Value | Unit | Specification | Source |
| --- | --- | --- | --- | --- | --- |
| Period mismatch at mid-scale trim, sigma | TRIM1 = TRIM2 = 1000b, read as in the row below | {{samples trim.mismatch_untrimmed_pct sigma}} | % | reported | {{from trim.mismatch_untrimmed_pct}} |
| Period mismatch after trim, worst sample | periods 2 to 5 after TEST_EN rises from power-up, each state in its own run, at the codes picked from that reading | {{samples trim.mismatch_trimmed_pct maxabs}} | % | at most 0.3 | {{from trim.mismatch_trimmed_pct}} |
| Trim step measured on the part, mean | read as in the row above | {{samples trim.trim_step_pct mean}} | % per LSB | | {{from trim.trim_step_pct}} |
| Mismatch samples | | {{samples trim.mismatch_trimmed_pct count}} | | 30 | |

## Power

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Analog supply power, START to DONE | fast mode, Cx = 4.7 pF | {{row convert.pa47_uw}} | uW | at most 8 at typ, 4 as a stretch | {{from convert.pa47_uw}} |
| Analog supply power, START to DONE | fast mode, Cx = 1.0 pF | {{row convert.pa_uw_1}} | uW | | {{from convert.pa_uw_1}} |
| Analog supply power, START to DONE | fast mode, Cx = 6.8 pF | {{row convert.pa_uw_4}} | uW | | {{from convert.pa_uw_4}} |
| VDDA current, EN high, no conversion | | {{row standby.idle_en_na}} | nA | | {{from standby.idle_en_na}} |
| VDDA current, EN low | | {{row standby.idle_off_na}} | nA | | {{from standby.idle_off_na}} |
| Logic power of the routed netlist | | | {{value flow.power_uw}} | | uW | reported | {{from flow.power_uw}} |

The analog power is the VDDA power averaged from START falling to DONE with TEST_EN low. With EN
high and no conversion most of the VDDA current flows in the two detector tails, which run
whenever EN is high. With EN low the trip-level ladders keep their few nA, because at the slow
corner they take milliseconds to settle again once let go.

## Area

| Block | Area | Unit | Source |
| --- | --- | --- | --- |
| grucap_core (oscillators, trim legs, swap matrix, Cref array) | {{value grucap_core.area_um2 #5}} | um² | {{from grucap_core.area_um2}} |
| grucap_ctrl, standard cells | {{value flow.cell_area_um2 #5}} | um² | {{from flow.cell_area_um2}} |

The bias and the two test-pin buffers are not drawn yet, so their area is not given. The drawn
core is shown below (drawn layout, from the core's Magic script).

![The drawn core](grucap_core_layout.png)

## Noise

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Capacitance noise, rms, without quantization (estimate) | fine mode, Cx = 4.7 pF | {{row model.noise_fine_ff}} | fF | at most 8 | {{from model.noise_fine_ff}} |

This figure is an estimate. ngspice has no periodic noise analysis and its devices make no
noise in a transient run, so the model estimates the jitter of each oscillator from .noise of
its charger and trip detector and the kT/C of its reset. The noise of the bias, which both
chargers share, cancels in the ratio except for the difference of the two oscillators' ramp
shares of their periods; noise below 100 Hz is taken as drift and left out.

## Logic

| Parameter | Value | Unit | Specification | Source |
| --- | --- | --- | --- | --- |
| Failed checks of the logic testbench | {{value logic.failures}} | | 0 | {{from logic.failures}} |
| Unknown outputs after reset | {{value logic.unknown_outputs}} | | 0 | {{from logic.unknown_outputs}} |
| Worst setup slack, slow and fast Liberty, 5 % derate | {{value flow.setup_slack_ns}} | ns | at least 0 | {{from flow.setup_slack_ns}} |
| Worst hold slack, slow and fast Liberty, 5 % derate | {{value flow.hold_slack_ns}} | ns | at least 0 | {{from flow.hold_slack_ns}} |
| Violations after detailed routing | {{value flow.route_violations}} | | 0 | {{from flow.route_violations}} |
| Failures of the routed netlist in simulation | {{value flow.gate_failures}} | | | {{from flow.gate_failures}} |

The kit's Liberty stops at 1.08 V, so the flow's slack does not cover the logic between 0.9
and 1.08 V. The logic_path bench covers it: the routed logic's worst path inside one clock
domain, as the flow's static timing finds it, simulated on the kit's transistor-level cell
netlists at each corner (slow is ss, 0.9 V, 0 C) against its 100 ns half period. The flow
bench checks that this path is still the worst one of the routed netlist.

| Parameter | Conditions | Min | Typ | Max | Unit | Specification | Source |
| --- | --- | --- | --- | --- | --- | --- | --- |
| Delay of the worst domain path | kit cell netlists, 0.9 to 1.32 V | {{row logic_path.delay_ns}} | ns | | {{from logic_path.delay_ns}} |
| Its margin against the half period | 100 ns | {{row logic_path.margin_ns}} | ns | at least 0 | {{from logic_path.margin_ns}} |

## Trim

The two oscillators differ by device mismatch, and the difference shows up as a step in the
transfer function at Cx = Cref, because the direct and the swapped states see the mismatch with
opposite signs. The trim legs add current to each charger in steps of about 0.43 % at mid-scale
(one LSB is 1/232 of the 29 units at code 8). A higher code gives more current and a shorter
period. The codes are picked once per part and held on the static TRIM pins.

The procedure measures the Cref-loaded oscillator in both states through the test pins:

1. Hold CX at VSS (the trim bench ties it through 100 Ohm), for example at wafer test before
   the sensor is connected. Only the Cref-loaded oscillator then runs, because with a sensor on
   CX the other oscillator's resets couple into the period.
2. Set TRIM1 and TRIM2 to 1000b, raise EN and wait for the bias.
3. With TEST_SWAP low, raise TEST_EN. OSC2 now carries Cref. Average the four periods that
   follow the second rising edge at TP2. This is T2. On the drawn core, with TRIM1's LSB set,
   OSC1's first periods after TEST_EN rises run long by more than a trim step, so what this
   reading gives for T1 in steps 4 and 6 depends on how long TEST_EN was low before.
4. Drop TEST_EN, set TEST_SWAP high and raise TEST_EN again. OSC1 now carries Cref, and the
   same measurement at TP1 gives T1.
5. The mismatch is e = (T1 - T2) / ((T1 + T2) / 2). Divide it by the nominal step of 0.437 %
   per LSB and round, which gives the total number of LSB to move. A positive e means that OSC1
   is slow, so TRIM1 goes up by the larger half of the total and TRIM2 goes down by the smaller
   half. A negative e moves both the other way.
6. Measure T1 and T2 again at the new codes. The change of e over the codes moved gives the
   step of this part. Unless the residual is within half of that step, try the codes one LSB
   further in the direction that the residual asks for, and keep whichever pair leaves the
   smaller residual.

The trim bench measures each state in its own simulation from power-up, with TEST_SWAP already
set when TEST_EN rises, and picks and checks its codes with that reading. On the drawn core the
steps as listed, with TEST_EN dropped briefly between the states, pick codes whose mismatch,
read after a fresh enable, fails the 0.3 % figure in most samples. The trim bench never changes
TEST_SWAP while TEST_EN is high.

### Worked example

{{if trim}}
The trim bench printed the following for {{example_where trim}}. At mid-scale it measured
T1 = {{example trim.t1_mid_us #5}} us and T2 = {{example trim.t2_mid_us #5}} us, a mismatch e of
{{example trim.mismatch_untrimmed_pct}} %. Divided by 0.437 % per LSB and rounded, this gives the
first pick of {{first_pick}}. The bench then measured a step of {{example trim.trim_step_pct}} %
per LSB on this part and kept TRIM1 = {{example trim.trim1_code}} and
TRIM2 = {{example trim.trim2_code}}, which leave a mismatch of
{{example trim.mismatch_trimmed_pct}} %.
{{else}}
The trim bench is not in the runs behind this datasheet, so its worked example waits for a
run that holds it.
{{end}}

## Known limitations

- The ratio gain moves by up to {{spread ratio_gain.gain}} over corners and supplies on the
  extracted core ({{from ratio_gain.gain *}}), against the specification's goal of 1 %. The
  part of C0 that does not follow the MIM corner, mostly the delays of the detector and the
  pulse timer and the wiring of CREF, is larger than the design budget of 60 fF and moves with
  the corner and the supply. The humidity calibration takes out the gain of each part, but a
  change of supply or temperature after calibration can move it again by up to that spread.
- A reset of one oscillator lengthens a Cref-loaded period of the other by up to
  {{value coupling.shift_pct fast}} % at fast and {{value coupling.shift_pct typ}} % at typ
  ({{from coupling.shift_pct}}), against 0.1 %. On the previous floorplan, taking the
  capacitance between the oscillators out moved the count at the close of a window by
  0.002 LSB (core bench decks at 4.7 pF, extracted layout, outside the runs below).
- At the slow corner the trip level settles over milliseconds after the supply first comes up,
  and the Cx-loaded period grows by about 0.16 % a cycle in that time (26.04 to 26.20 us,
  read from the OSC1 edges of the core bench's 4.7 pF deck at slow, extracted core, in the
  grucap_core run below). Conversions right after power-up at the slow corner should be
  discarded.
- With EN high and no conversion the detector tails keep drawing current. Drop EN between
  bursts of conversions where the idle current matters, and wait the start-up time after
  raising it again.

## Runs

{{runs}}

The commit is that of the checkout that read the run. Where the run folder holds the sign-off
report, the commit is checked against the run's inputs.

To renew every figure, run the whole sign-off and then regenerate this datasheet:

    signoff run signoff/grucap.toml
    make datasheet

`make datasheet` reads build/signoff/grucap when it holds a run, and otherwise renders the
committed record again. Benches that the sign-off run leaves out, such as standby, come from
`signoff sim signoff/grucap.toml standby --out DIR`, and several run folders are read together
with `make datasheet RUN="build/signoff/grucap DIR"`, each bench from one folder only.

### Other figures

{{other}}

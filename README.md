# HEMRX

HEMRX is a burst-mode optical receiver front end on IHP SG13G2 at 1.2 V. It turns a photodiode's
current into a limited differential output for the CDR: a clean 1.25 Gb/s eye from 10 uA
peak-to-peak, and a wake-up fast enough for the link to sleep between bursts. Every block is a
hand-written ngspice subcircuit on the kit's sg13_lv MOS, rsil and cap_cmim.

```
          vdd
           |
         [PD 150 fF]
           |
  iin -----+--[ tia ]-- vtia --+--[ limiter1 ]==[ limiter2 ]==[ buffer ]==+==> outp, outn
                               |        ^ vref                            |    (100 fF each)
                               +--------+--[ offset_loop ]<===============+
  en -----> [ bias ] --> a reference current to tia, limiter1, limiter2 and offset_loop,
                         and enb to every block
  q1 q0 --> limiter1, limiter2 (Q setting)
```

The TIA is a shunt-feedback stage with an NMOS common-source core and a 2.9 kOhm rsil feedback
resistor, split in two with a small cap_cmim at its midpoint that lifts the closed-loop response
near its edge. The two limiting stages have PMOS active-inductor loads. A shift servo sets each
load's gate below its output from a sensed copy of the load's Vsg, so the load stays saturated,
and the Q setting is a string of triode PMOS units that carries no DC current. A drop servo drives
the PMOS bleeds so that the mean output sits 0.21 of vdd below vdd. limiter1 is pseudo-differential
with grounded sources at the TIA's current density, and limiter2 has a tail of 1.6 mA at tt. The CML buffer
takes its tail from a Vgs over an rsil with a replica of the pair's source, so its gain rises where
rsil is low and holds over supply. The offset loop senses the buffer outputs through an rsil and
cap_cmim low-pass and integrates their difference onto vref, limiter1's reference gate. On enable
it presets vref to vtia, runs a timed fast phase at a raised Gm, and then settles at its normal
time constant. The bias block is a self-biased core with a start-up branch and power-down. In
power-down every block parks its wide devices' inputs, so the stacks under them are off.

limiter1 and limiter2 are drawn in Magic from Tcl scripts in `layout/` (common-centroid input pair,
interdigitated loads and bleeds, the Q strings of both sides in one array with end dummies, tap
rings), and every receiver bench runs on their extracted netlists (capacitance only). The other
blocks are simulated from their schematics with junction areas and estimated wire loads.

| Drawn cell | Size | Area |
|---|---|---|
| limiter1 | 221.5 x 266.6 um | 59,067 um2 |
| limiter2 | 348.4 x 239.7 um | 83,517 um2 |

![limiter1](doc/limiter1_layout.png)

## Pins

| Pin | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V, 0 to 100 C |
| iin | input | photodiode anode |
| en | input | 1 receives, 0 is power-down |
| q1, q0 | input | Q setting 0 to 3 (2 q1 + q0), default 2 |
| outp, outn | output | CML data to the CDR, 100 fF per side; light is outp high |

## Results

All figures are on the schematic, from one `signoff run signoff/hemrx.toml` of this tree, at the
typical corner (tt, 1.2 V, 27 C) and with the worst of the five corners beside it.

| Figure | tt | Limit | Worst of the five corners |
|---|---|---|---|
| Bandwidth, photodiode to buffer output | 1.20 GHz | at least 1.0 GHz | 0.81 GHz at ss_hot, missed |
| Mid-band transimpedance, differential | 32.7 kOhm | | |
| Vertical eye, PRBS7 at 1.25 Gb/s | 289 mV | at least 200 mV | 227 mV at ff_cold |
| Horizontal eye | 0.97 UI | at least 0.6 UI | 0.92 UI at ss_cold |
| Bit errors after wake-up | 0 | 0 | 0 |
| Wake-up, enable to a settled eye | 353 ns | at most 500 ns | 353 ns at tt |
| Settling time constant with data present | 58 ns | | |
| Input-referred noise, 1 kHz to 1 GHz | 0.13 uA | at most 0.3 uA | 0.15 uA at ff_cold |
| Supply power | 6.3 mW | at most 15 mW | |
| Power-down current | | at most 5 uA at ff_hot | 6.5 uA at ff_hot, missed |
| Offset loop time constant | 68 ns | 53 to 88 ns | 128 ns at ss_hot, missed |
| Offset loop phase margin, normal and fast phase | 73 and 67 deg | at least 60 deg | 55.6 deg at ff_cold, missed |
| TIA phase margin | 62 deg | at least 45 deg | 61 deg at ff_cold |
| Ringing at Q setting 3 | 1.2% | at most 10% | 2.0% at ff_cold |
| Bias start-up, from enable and from a supply ramp | 42 and 35 ns | at most 100 ns | 59 ns at ss_hot |
| Largest limiter load drop | 259 mV | at most 250 mV at ss_cold | 261 mV at ss_cold, missed |
| Smallest limiter load drop | 177 mV | at least 100 mV | 147 mV at ss_hot |

Over 8 mismatch samples at tt and 8 at ss_hot the vertical eye stays above 234 mV, but 5 of the
16 samples do not settle within 5 mV. The transimpedance and the settling time constant are
printed by the ac and burst benches without a row of their own.

The plots in `doc/` (the transimpedance, the eye over the last 127 bits and the wake-up) are drawn by
`make plots` from one ac run and one burst run at tt on the schematic.

![Eye at tt](doc/eye_tt.png)

Rows that are not met yet, and parts not built yet, are listed with their figures in
`signoff/pending`, which CI prints after every run.

## Running it

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (OSDI models built), Magic
8.3 with the kit's magicrc, Tcl 8.6, GNU make and `signoff`, the sign-off command that runs and
judges every bench, DRC, LVS and extraction. `.ci/run` installs the Debian packages that are
missing and stops if ngspice, Magic, signoff or the kit is absent.

The receiver at tt, printing its eye and wake-up time:

    make burst

The tests that CI runs (the measurement scripts' tests, the layouts built from their scripts into
`build/layout`, `signoff run` on `signoff/limiters.toml` and `signoff/hemrx.toml`, then the pending
list):

    make test

`signoff` is a tool that this project needs, and its last line is its verdict. Only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Outside CI, `make corners` runs the ac bench at the five corners, `make crossings` runs each block's
bench at the eight crossing corners (doc/corners.rst), `make plots` redraws the plots in `doc/`, and
`make layout_plots` draws each layout as a PNG (it needs gnuplot).

## Files

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file, and the top cell hemrx.spice that wires them |
| layout/ | Magic Tcl scripts for limiter1 and limiter2 |
| bench/ | ngspice decks, one per receiver bench and one per block, and the crossing configuration |
| scripts/ | PRBS7 source generator, burst eye measurement, plots, layout pictures |
| signoff/ | configurations, the locked specification tables, the pending list |
| tests/ | script tests, their cases, and the planted faults |
| doc/ | design review, design notes, crossing corners, plots |

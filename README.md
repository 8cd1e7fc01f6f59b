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
  en -----> [ bias ] --> a reference current to each block, enb to tia and offset_loop
  q1 q0 --> limiter1, limiter2 (Q setting)
```

The TIA is a shunt-feedback stage with an NMOS common-source core and a 3.5 kOhm rsil feedback
resistor. The two limiting stages have PMOS gyrator-C active-inductor loads, each driven by an
NMOS follower through a switched rsil string (the Q setting) and helped by a PMOS bleed. limiter1
is pseudo-differential with grounded sources, a third of the TIA's gain device, so its current
follows the TIA by current density. The offset loop senses the buffer outputs through an rsil and
cap_cmim low-pass and integrates their difference onto vref, limiter1's reference gate. On enable
it presets vref to vtia, runs a timed fast phase at about 3.4 times its Gm (four is the
target), and then settles at its normal time constant. The bias block is a self-biased core with
a start-up branch and power-down.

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

The project needs ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT` (OSDI models built), Tcl
8.6, GNU make and `signoff`, the sign-off command that runs and judges every bench. `.ci/run`
installs the Debian packages that are missing and stops if ngspice, signoff or the kit is absent.

The receiver at tt, printing its eye and wake-up time:

    make burst

The tests that CI runs (the measurement scripts' tests, then `signoff run` on every configuration
in `signoff/`, then the pending list):

    make test

`signoff`'s last line is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list. `make corners` runs the ac bench at the five corners
and `make plots` redraws the plots in `doc/`, both outside CI.

## Files

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file, and the top cell hemrx.spice that wires them |
| bench/ | ngspice decks, one per receiver bench and one per block |
| scripts/ | PRBS7 source generator, burst eye measurement, plots |
| signoff/ | configuration, the locked specification table, the pending list |
| tests/ | script tests, their cases, and the planted faults |
| doc/ | design review, design notes, plots |

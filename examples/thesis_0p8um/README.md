# The thesis's 0.8 um op-amp

This example rebuilds the two-stage op-amp of the thesis "Design of Op-Amp for Analog to Digital Converters" (Roorkee, 2007) from the netlist and level-1 model cards of its Appendix C, simulates it in ngspice the way its Chapter 5 does, and sets kelmo's prediction beside it. It also works every number of the thesis's section 4.3 again from the thesis's own inputs. You can use it to see how far the constraint model of `kelmo.thesis` can be trusted on a circuit that was not designed here, and which of the thesis's hand figures to rely on.

## Running it

| Command | What it does |
|---|---|
| `python3 examples/thesis_0p8um/extract_appendix_c.py REFERENCE --out tests/fixtures --excerpt tests/fixtures/thesis_appendix_c_excerpt.md` | splits the run-together Appendix C lines of the reference copy into `tests/fixtures/thesis_appendix_c_cards.lib` and `thesis_appendix_c.spice`, and copies the section itself as the excerpt that the tests run on. CI does not run it. |
| `python3 examples/thesis_0p8um/simulate.py` | runs every bench as written and with Rc = 1/gm6, and prints one table |
| `kelmo predict examples/thesis_0p8um/amplifier_rc_gm6.toml --cards tests/fixtures/thesis_appendix_c_cards.lib` | kelmo's prediction with Rc = 1/gm6 (`amplifier.toml` for Rc as written) |
| `python3 examples/thesis_0p8um/recompute.py` | section 4.3 worked again, figure by figure |

The netlist is simulated exactly as extracted. Its top-level instance `x1 1 2 3 4 5 opamp` sets the pins. Node 1 is the inverting input (the gate of M1, whose drain is the mirror diode), node 2 the non-inverting input, node 3 the output, node 4 VDD at 5 V and node 5 VSS at 0 V. Every bench loads the output with 3.5 pF and holds the inputs at VDD/2 = 2.5 V, as the thesis's Table 4.1 fixes them. The thesis quotes its ranges on a supply of -2.5 and +2.5 V, so subtract 2.5 V from this example's ranges to compare them.

| Bench | Circuit and reading |
|---|---|
| `open_loop.sp` | 1 GH from the output to node 1 and 1 F from node 1 to ground hold the output at VCM. Gain is v(3)/(v(2) - v(1)) at 1 Hz, the unity-gain frequency is the first fall through 0 dB, and the margin is 180 degrees plus the phase unwrapped from 1 Hz, signed. |
| `rejection.sp` | the same circuit at 1 Hz. CMRR is the differential gain over the gain from both inputs together. PSRR is the differential gain over the gain from VDD (and from VSS). |
| `slew.sp` | follower, input stepped from 1.5 to 3.5 V and back, both edges timed from 20% to 80% of the step |
| `input_range.sp` | follower, input swept 0 to 5 V, the range about VCM over which the slope stays within 1% of unity |
| `output_swing.sp` | inverting gain of -10 about VCM, the output range over which the incremental gain stays within 10% of its value at VCM |

In the Rc = 1/gm6 variant each deck takes gm6 from its own operating point and alters Rc to 1/gm6 before the AC or transient run. With the model cards that is 87.3 Ohm (gm6 = 11.45 mS). The plan's figure of about 500 Ohm is 1/gm6 of the thesis's hand gm6 of 2.0571 mS, which itself comes from a current of 115 uA and not from I7 (see below).

## Which circuit the thesis simulated

The netlist as written, with Rc = 500 kOhm, is unstable in a follower. Its margin is -7.5 degrees at 367 MHz, and the slew bench's follower oscillates between about 3.3 and 3.7 V. With Rc = 1/gm6 the margin is 66.6 degrees at 96.2 MHz. The thesis's simulated 63 degrees and 80 MHz match the Rc = 1/gm6 circuit, not the netlist as printed.

## Figures

The table holds every figure of the thesis's two summary tables, its section 4.4 (hand) and its section 5.7 (simulated). Ranges are in the thesis's -2.5 to +2.5 V frame.

| Figure | Hand (4.4) | Simulated in the thesis (5.7) | Recomputed from the thesis's inputs | kelmo, Rc = 1/gm6 | ngspice, Rc = 1/gm6 | ngspice, as written | Does the hand figure recompute? |
|---|---|---|---|---|---|---|---|
| W1 = W2 | 238.8 um | | 221.5 um | 232.8 um (netlist) | | | No. 2 I1 L / (16u x 0.27^2) is 221.5 um, and the netlist draws 232.8 um, a third value. |
| W3 = W4 | 143.5 um | | 141.8 um | 143.6 um (netlist) | | | No, 1.2% off. 143.55 um needs an overdrive of 0.268 V, not the printed 0.27 V. |
| W5 | 64.6 um | | W5 + W7 = 198 um (eq 25) | 64.6 um | | | Yes. W5 + W7 = 197.2 um against 198 um, and W5 / 2 W7 = 0.2436 matches W3 / W6 = 0.2438 (eq 24). The printed "W5/2W7 = W1/W3" is a misprint for W3/W6. |
| W6 | 588.8 um | | 589.3 um by eq 24 | 588 um (netlist) | | | Yes by eq 24, 2 W7 W3 / W5. The printed formula 2 W7 W8 / W5 gives 8.2 um, so its W8 stands for W3. |
| W7 | 132.6 um | | as W5 | 132.6 um | | | Yes. Section 4.3.4 prints 132.8 um for gm7 but computes with 132.6 um. |
| W8 | 2.0 um | | given | 2.0 um | | | Yes, an input. |
| L | 0.8 um | | given | 0.8 um | | | Yes, an input. |
| Ibias | 10 uA | | 9.8 uA | 10 uA (netlist) | | | No, 2% off. 1/2 x 16u x (2/0.8) x 0.7^2 is 9.8 uA, rounded to 10. |
| Unity-gain frequency | 91.4 MHz | 80 MHz | 47.0 MHz | 99.6 MHz (eq 44), 106.5 MHz (eq 53) | 96.2 MHz | 367 MHz | No. gm1/Cc with the printed gm1 of 1.034 mS is 2.95e8 rad/s, or 47.0 MHz. The printed 91,428,537 is close to 320 uS / 3.5 pF in rad/s, and 320 uS appears nowhere else. |
| Open-loop gain | 90.6 dB | 90.5 dB | 181.4 dB | 91.1 dB | 90.7 dB | 90.7 dB | Only as 10 log10. Eq 35 with the printed lambda of 15e-5 and 7e-5 1/V gives a ratio of 1.17e9, which is 181.4 dB, and 90.7 "dB" as 10 log10. With the cards' lambda of 0.04 and 0.05 1/V in their place, the same closed form gives 76.9 dB. |
| CMRR | 90.2 dB (92.6 dB in section 4.3.7) | 127.5 dB | 185.3 dB | 95.7 dB (eq 58) | 95.3 dB | 95.3 dB | Section 4.3.7's 92.6 dB recomputes only as 10 log10 of its ratio. The table's 90.2 dB does not recompute at all. |
| PSRR | 105.26 dB | 163.3 dB (163.5 dB in section 5.5) | 186.9 dB | 119.4 dB (eq 59), 120.1 dB (full) | 121.0 dB | 121.0 dB | No, and not as 10 log10 either (93.4 dB). Eq 59 with the printed gm1 and gm6 and with go = lambda ID was used. |
| Slew rate | 88 V/us | 86.9 V/us (86.2 rising, 87.6 falling) | 47.0 V/us | 89.0 V/us (eq 56) | 67.7 rising, 119.3 falling | oscillates | No. 663 uA / (3.5 + 10.6) pF is 47.0 V/us. 88 V/us needs a CTL of about 4.0 pF, and the cards give 3.95 pF (eq 39). The thesis's CTL of 10.6 pF does not match its own result. |
| Phase margin | | 63 deg | | 60.2 deg (eq 51) | 66.6 deg | -7.5 deg | No hand value. |
| Input common-mode range | | -1.8 to 2.4 V | | -2.38 to 1.28 V (eqs 27 and 28, saturation edges) | -2.37 to 1.80 V | -2.37 to 1.80 V | No hand value. The thesis's range is roughly the mirror image of the simulated one. |
| Output swing | | 5 V (-2.5 to 2.5 V) | | -2.38 to 2.11 V (eqs 29 and 30, saturation edges) | -2.43 to 2.49 V | -2.43 to 2.49 V | No hand value. |

The ngspice columns come from `python3 examples/thesis_0p8um/simulate.py` at commit 8aa6979. kelmo's column comes from `kelmo predict` on `amplifier_rc_gm6.toml` with the extracted cards at the same commit, and the recomputed column from `python3 examples/thesis_0p8um/recompute.py`, which lists each input it used. A figure recomputes when the printed value lies within 0.5% of the value worked from the thesis's own inputs. The two simulated circuits give the same figure wherever Rc does not enter (gain, rejection at 1 Hz and the ranges).

The three cases the plan names all hold.

- The slew rate's second term is 47 V/us, not 88 V/us.
- The hand process parameters (mu Cox of 16 and 25 uA/V2, lambda of 15e-5 and 7e-5 1/V) differ from the cards (kp of 50 and 110 uA/V2, lambda of 0.05 and 0.04 1/V).
- Rc is 500 kOhm in the netlist against 1/gm6 of 87 Ohm with the cards.

Recomputing section 4.3 found the following further cases.

- The open-loop gain and section 4.3.7's CMRR come out as 10 log10 of their ratios, half their true values in decibels.
- gm6 is computed with 115 uA in place of I7 = 663 uA, so the hand gm6 of 2.0571 mS is less than half of 4.94 mS.
- gm1, the unity-gain frequency, W1, W3, Ibias and PSRR do not recompute, and two formulas are misprinted (W6, and the ratio of eq 24).

## How close kelmo comes

`tests/test_thesis_example.py` holds kelmo's prediction to ngspice with the same limits as the project's own sizing. Gain must be within 1 dB, the unity-gain frequency and the slew rate within 5%, and the margin within 3 degrees. The level-1 cards are the model's own device law, so what is left is the constraint model's small-signal and operating-point approximations, which those limits are meant to bound.

| Figure | kelmo, Rc = 1/gm6 | ngspice | Result | kelmo, as written | ngspice | Result |
|---|---|---|---|---|---|---|
| Gain | 91.1 dB | 90.7 dB | met | 91.1 dB | 90.7 dB | met |
| Unity-gain frequency | 99.6 MHz | 96.2 MHz | met (+3.5%) | 257 MHz | 367 MHz | miss |
| Phase margin | 60.2 deg | 66.6 deg | miss (-6.5 deg) | 29.7 deg | -7.5 deg | miss |
| Slew rate, rising | 89.0 V/us | 67.7 V/us | miss | 89.0 V/us | oscillates | miss |
| Slew rate, falling | 89.0 V/us | 119.3 V/us | miss | 89.0 V/us | oscillates | miss |

The misses stand in `signoff/pending` as `kelmo:miss:thesis_pm`, `kelmo:miss:thesis_slew` and `kelmo:miss:thesis_as_written`. They are kept as strict expected failures, so a fix shows up as an unexpected pass.

- **Phase margin.** The four poles of eq 44 leave out the left-half-plane zero that the mirror adds at twice p3. At 96 MHz, with p3 at 763 MHz, that zero is worth about 3.6 degrees of lead. The rest of the gap has not been accounted for.
- **Slew rate.** Eq 56 gives one rate for both edges, and the follower's edges differ by almost a factor of two. The slower rising edge fits M4 taking the tail current through Cc while M7 charges the load, but that reading was reasoned and not probed in the simulation.
- **As written.** With Rc = 500 kOhm the zero of eq 33 sits at 91 kHz and p4 = 1/(Rc C1) at 311 kHz, both far below crossover. The model then predicts 29.7 degrees where the circuit has -7.5 degrees. Why the sum of poles and zero fails there was not probed.

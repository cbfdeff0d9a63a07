# pdh: peak detect and hold, SKY130

pdh captures the peak of a 2 us semi-Gaussian (CR-RC^4) shaper pulse, 15 mV to 1.0 V above a
baseline near 0.3 V, and holds it for a 10-bit ADC to within 1 mV. It is meant for the
spectroscopy channel of a handheld gamma-ray spectrometer, one pdh a channel. At start-up a
successive-approximation search trims the op-amp's offset with the output buffer inside the loop,
so the held value is referred to VIN without a separate offset correction. The analog blocks run
from 3.3 V (g5v0d10v5 devices), the calibration logic from 1.8 V (sky130_fd_sc_hd).

The figures below come from three kinds of runs, each named where it is used:

- transistor runs of the whole circuit, with the drawn core (op-amp, Ch, trim DAC, SWI, SWF) from
  its Magic extraction and the other analog blocks from their schematics ("extracted");
- the real-number model of doc/model.md with parameters measured on the extracted core ("model");
- the logic's own Icarus benches and the routed logic from the OpenROAD flow ("logic").

## Pins

| pin | direction | domain | function |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD, VSSD | supply | 1.62 to 1.98 V | logic supply; VSSD is tied to VSSA |
| IBIAS | input | VDDA | 5 uA sourced into the pin; every bias current of the IP is mirrored from it |
| VIN | input | VDDA | shaper output; baseline at VBL |
| VBL | input | VDDA | the shaper's baseline (0.3 V), from a low-impedance reference |
| VOUT | output | VDDA | held value, buffered; drives the ADC's 2 pF sampling input |
| CLK | input | VDDD | 1 MHz |
| RST_N | input | VDDD | low resets the logic at once; its release, taken at CLK's next rise, starts CAL; asynchronous to CLK |
| HOLD_RST | input | VDDD | high clears the held value; its fall starts TRACK; asynchronous to CLK |
| READY | output | VDDD | high once a peak has passed and is held; cleared by HOLD_RST |
| CAL_DONE | output | VDDD | high once CAL has found a code |
| CAL_ERR | output | VDDD | high when the search never saw both answers (offset beyond the trim range, or no comparator) |
| TRIM[6:0] | output | VDDD | the code CAL found, 64 at mid-scale |

## Operation

After RST_N is released, CAL connects both op-amp inputs to VBL, clamps the output device M5 off
and compares the op-amp's output node with a replica that trips at the current TRACK settles at.
Seven decisions set the trim code from the MSB down, and an eighth with half a DAC step added
rounds it to the nearest code. The held node H is then reset to VRST (VBL - 20 mV) through a
strong and a weak leg, and the loop enters TRACK.

In TRACK, VOUT follows VIN upwards, and M5 charges the 10 pF hold capacitor Ch only upwards, so
VOUT keeps the highest value VIN reached. The comparator sets READY when VIN has fallen below VOUT
by its threshold, 5.8 mV (ff_hot) to 8.1 mV (ss_cold) on average over 30 mismatch seeds, with a
sigma of 0.71 to 0.76 mV, so that 4.5 sigma stays within 2.6 to 11.5 mV (comparator bench,
schematic, run P; 6.9 mV at tt with nominal devices). After the trip a clamp on the comparator's
first stage gives the whole tail current to its VIN-side input. The VOUT-side input turns off as
the comparator's tail node falls with VIN; until then its gate charge changes with the tail and
pulls on VOUT, which stops once VIN's tail is nearly back at the baseline, about 4 us after READY
(VOUT settling, under Timing). From READY the input is frozen at VBL and M5 is clamped, so a
second pulse does not move the held value. HOLD_RST clears H and READY, and TRACK begins again
after the reset taper and a dead clock.

## Timing

| quantity | value |
|---|---|
| CLK | 1 MHz; it must run during CAL and from HOLD_RST's rise until one clock into TRACK, and may stop after that and in HOLD |
| RST_N | released at least 20 us after VDDA, VDDD and IBIAS are up |
| CAL | 7 bits and a rounding decision of 4 clocks each, then 2 clocks of strong reset, 2 of weak leg and one dead clock; CAL_DONE and TRACK come 38 clocks after RST_N's release |
| HOLD_RST | at least 5 us; released at least 7 us after the peak of a full-scale pulse, and after the ADC has read |
| RESET taper | the strong leg from HOLD_RST's rise, then 2 clocks of strong leg and 2 of weak leg from the next clock |
| TRACK after HOLD_RST | the weak leg opens as HOLD_RST falls; TRACK begins at the next clock (0 to 1 us), and READY is armed one clock later |
| pulses held | a pulse whose peak comes after TRACK entry; a TRACK that begins 1 us into a 0.5 V rise still holds its peak |
| READY delay | 0.61 to 0.64 us after a 0.5 V peak and 0.50 to 0.52 us after a 1.0 V peak (capture bench), up to 2.2 to 2.6 us over the eight linearity amplitudes, the longest after the 15 mV peak (linearity bench), extracted, run P; with the threshold at 12 mV, above the top of its 4.5-sigma range, 3.6 to 3.7 us after a 15 mV peak (comparator bench, schematic, run P) |
| VOUT settling | read VOUT at least 1 us after READY. VOUT still rises after that, until VIN's tail is nearly back at the baseline, about 4 us after READY: the comparator's VOUT-side input couples the tail's fall into VOUT, while H moves by less than 0.02 mV. With a 1.0 V pulse at tt and 70 C and a static 2 pF on VOUT, VOUT less the shaper's peak is -0.57 mV 0.2 us after READY, +0.15 mV at READY + 1 us, +0.52 at + 1.5 us, +0.63 at + 2 us, +0.70 at + 3 us, +0.72 at + 4 us and +0.73 mV at + 10 us (droop bench, extracted core, run S; H and the coupling from copies of its deck, in the runs made by hand). A read at READY + 1 us and a later one therefore differ: the ADC's sample of a 1.0 V pulse at ff_hot is +0.16, +0.29 and +0.36 mV above the shaper's peak for acquisitions 1, 1.6 and 4 us after READY (capture bench, extracted, run P) |
| ADC acquisition | the ADC's 2 pF sampling capacitor, behind its 500 Ohm switch, is preset to VBL and may connect at any time from 1 us after READY until HOLD_RST; VOUT dips by about 0.37 of its height above VBL (0.16 to 0.18 V at a 0.5 V peak, 0.35 to 0.42 V at 1.0 V) and is back within 0.5 mV of its value within 91 ns at 0.5 V and 160 ns at 1.0 V; an acquisition of 0.5 us samples a 1.0 V pulse +0.09 to +0.36 mV above the shaper's own peak when it starts 1, 1.6 or 4 us after READY, at every corner (capture bench, extracted, run P) |
| baseline after CAL or HOLD_RST | VOUT can stand up to 1.1 mV above its pedestal when TRACK begins and falls back at 25 to 35 uV/us; 60 us after CAL_DONE or HOLD_RST's fall it lies within the pedestal's cycle of about 0.1 mV |
| rerunning CAL | pulse RST_N after a temperature change of more than 20 C (the trimmed pedestal moves by about 13 uV/C at worst) |

## Electrical characteristics

Limits are the specification's, and project rows are marked. Corners: tt (typical, 3.3 V, 27 C),
ss_cold (slow, 3.0 V, -20 C, resistors and capacitors high), ff_hot (fast, 3.6 V, 70 C, low).
Pedestal rows take 10 mismatch samples a corner, the comparator's 30 seeds. "Run P" is `.ci/run`
(`make test`) on a clean clone of commit e139f3a (extracted); "run S" is `signoff sim
signoff/pdh.toml droop --corner tt` on commit f2d5175, the same circuit; the model sweeps name
their own commands. The capture bench reads the held value on the ADC's switched capacitor; the
linearity, sequence and pedestal benches keep a static 2 pF on VOUT, the worse load while
tracking.

| parameter | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| held - peak, 0.5 V pulse, read on the ADC's capacitor | +-1.0 mV | -0.18 mV | -0.16 mV | -0.23 mV | extracted, run P |
| ADC's sample of a 1.0 V pulse - the shaper's peak, acquisition 1, 1.6 and 4 us after READY (project) | +-1.0 mV | +0.13 to +0.26 mV | +0.09 to +0.17 mV | +0.16 to +0.36 mV | extracted, run P |
| largest held - peak, 8 amplitudes 15 mV to 1.0 V (project) | +-1.0 mV | -0.24 mV | -0.20 mV | -0.30 mV | extracted, run P |
| INL, endpoint fit, 8 amplitudes | 1.0 mV | 0.212 mV | 0.201 mV | 0.248 mV | extracted, run P |
| INL, endpoint fit, 100 amplitudes | 1.0 mV | 0.035 mV | 0.047 mV | 0.025 mV | model, `make model-linearity` at e139f3a |
| pedestal after CAL, read 60 us after CAL_DONE | +-1.5 mV (stretch 0.5) | -0.27..+0.19 mV over the 30 samples | | | extracted, run P |
| pedestal before trim, 10 samples a corner | reported | -4.03..+7.42 mV | -3.99..+7.43 mV | -4.13..+7.26 mV | extracted, run P |
| trim range, 63 steps either side of code 64 | | +-19.0 mV | +-17.1 mV | +-20.4 mV | model bench, extracted core, parameters of the model calibration record at e139f3a |
| pedestal after CAL, 1000 dice | +-1.5 mV | -0.15..+0.15 mV | -0.13..+0.14 mV | -0.08..+0.26 mV | model, calibration record at e139f3a |
| CAL_ERR rate, 1000 dice | | 0 | 0 | 0 | model, calibration record at e139f3a |
| droop at 70 C over 10 us from 4.5 us after the peak | +-10 uV/us (stretch 2) | +1.16 uV/us | +0.60 uV/us | +1.20 uV/us | extracted, run P |
| noise, 1 kHz to 1 MHz, the tracking loop in TRACK with M5 at the maximum charging current, 9.2 uA, and Ch's kT/C (.noise estimate) | 200 uV | 42.9 uV | 38.8 uV | 46.6 uV | extracted, run P |
| noise of the held value: the tracking part (M5 at 9.2 uA) and VOUT in HOLD into the ADC, 1 kHz to 1 GHz, root sum of squares (.noise estimate, project) | 200 uV (stretch 150) | 77.1 uV | 67.9 uV | 85.6 uV | extracted, run P |
| loop phase margin at 9.2 uA | 45 deg | 58.6 deg | 60.7 deg | 55.1 deg | extracted, run P |
| buffer phase margin, the worse of the ADC's capacitor connected and not | 60 deg | 64.9 deg | 64.8 deg | 64.7 deg | buffer schematic, run P |
| ADC settling to 0.5 mV, 0.5 V pulse (project) | 300 ns | 87 ns | 80 ns | 91 ns | extracted, run P |
| ADC settling to 0.5 mV, 1.0 V pulse (project) | 300 ns | 155 ns | 160 ns | 132 ns | extracted, run P |
| READY threshold: sigma over 30 seeds; mean - 4.5 sigma to mean + 4.5 sigma (project) | 0.9 mV; 2 to 12 mV | not run at tt (6.9 mV with nominal devices) | 0.76 mV; 4.7 to 11.5 mV | 0.71 mV; 2.6 to 9.0 mV | comparator schematic, run P |
| power at tt, analog | 300 uW | 277.5 uW | | | extracted, run P |
| power at tt, IBIAS 4.75 and 5.25 uA (project) | 300 uW | 263.9 and 291.2 uW | | | extracted, run P |
| power against the project's budget (project) | 255 uW | 277.5 uW (missed) | | | extracted, run P |
| power at the corners (reported) | | 277.5 uW | 247.9 uW | 311.6 uW | extracted, run P |
| model held - transistor held, 0.5 V | +-1.0 mV | +0.60 mV | +0.46 mV | +0.75 mV | model bench, run P |
| logic testbench failures | 0 | 0 | | | logic, run P |
| unknown outputs after reset | 0 | 0 | | | logic, run P |
| routed setup and hold slack, CLK at 10 MHz, 5 % derate, ss_n40C_1v60 and ff_n40C_1v95 | 0 ns | +4.341 ns, +0.174 ns | | | logic, run P |
| routing and DRC violations | 0 | 0 | | | logic, run P |
| states lost and decisions split, HOLD_RST, RST_N and cal_cmp swept across CLK's rise (routed netlist, SDF) | 0 | 0, 0 | | | logic, run P |

The held value's noise takes VOUT's noise in HOLD at trim codes 62, 64 and 66 and at eleven points
across X's linear range, and the worst of them; the ADC's own kT/C (45 uV on 2 pF) is not in it.
Both noise rows take the tracking loop with M5 at the maximum charging current, 9.2 uA. The figure
at the keep-alive current, the state in which the peak is held, is not given.

The pedestal before trim lies inside the trim range at every corner in run P. No sigma of the offset
before trim is given: 10 samples a corner do not fix it, and their standard deviation (3.51 to 3.53
mV a corner, run P) exceeds the threshold-only estimate on the schematic (Runs made by hand, outside
CI: Input offset sigma and the trim range). The model's 1000 dice are drawn with that estimate, so
its CAL_ERR rate is that of a narrower spread than the samples'.

Not met: the power budget of 255 uW at tt that the project sets under the specification's 300 uW
(277.5 uW; design failures, F88); CAL's code, one step from the nearest on three dice of 30 in
run P (F91); the slope of VOUT at the pedestal read, which misses 10 uV/us in 27 of 30 samples,
because VOUT runs in a cycle of about 0.1 mV at the baseline (F40, F80). Of the loop's stretch
rows, the margin at 1 % of the charging current misses at tt and ff_hot (42.6 and 37.4 deg) and
the time constant at 3 % at every corner (46.5 to 51.7 ns against 40). The model still predicts a
held error that grows with the amplitude (+0.57 to +0.94 mV at 1.0 V), which the circuit no longer
shows (+0.05 to +0.11 mV), so model_match has 0.25 mV of margin left (F133).

## Curves

- Held value and INL against the input, model sweep and transistor points:
  ![held and INL](plots/held_inl.png)
- Pedestal after CAL, model dice and transistor samples:
  ![pedestal](plots/pedestal_histogram.png)
- A capture at tt: ![capture](plots/capture_tt.png)
- Droop at 70 C, VOUT over the droop row's window, 10 us from 4.5 us after the peak, 1.0 V and
  15 mV held (run T); VOUT rings by up to about 80 uV at tt and ff_hot, and at tt a copy of run
  S's deck puts the ring where the op-amp's CAL sense inverters switch in HOLD (runs made by hand,
  VOUT after READY): ![droop](plots/droop_70c.png)
- Loop phase margin against M5's charging current: ![phase margin](plots/phase_margin.png)
- The drawn core: ![layout](plots/pdh_core_layout.png)

## Integration

- VBL must be the shaper's own baseline: the pedestal is referred to it, and CAL nulls the offset
  against it.
- IBIAS sets every current; 5 uA within a few percent keeps the figures above.
- HOLD_RST is the ADC controller's: raise it after the ADC has read, and hold it for 5 us or more.
- The ADC's sampling capacitor (2 pF through 500 Ohm in our benches) may be preset to VBL and
  connected at any time from 1 us after READY until HOLD_RST; give it 300 ns or more before it
  opens. A larger capacitor, or one preset further from the held value, dips VOUT further and
  needs longer.
- Keep CLK running from HOLD_RST's rise until one clock into TRACK, as the reset taper counts it.
- HOLD_RST and RST_N may change at any time: each is taken by one register at CLK's rise, so an
  edge near that rise moves the sequence by one clock at most. The routed logic was swept with
  these edges across CLK's rise at both Liberty corners with no lost state (row flow_edges; design
  failures F100, F102).

The curves are drawn by tools/plot_datasheet.py from run P's sign-off folder and the model's sweeps
(linearity and calibration at e139f3a), as `python3 tools/plot_datasheet.py
RUN build/model doc/plots` with RUN that clone's build/signoff/pdh. The droop curve is drawn from
run T (`signoff sim signoff/pdh.toml droop --corner tt,ss_cold,ff_hot -j 3` on commit 2fcb2ed, the
circuit of run P) with RUN build/signoff/pdh.sim.droop and the name droop_70c.png after doc/plots.
The capture and the layout are drawn by tools/plot_capture.py (run H) and layout/plot_layout.py
(commit b82553e), not redrawn since.

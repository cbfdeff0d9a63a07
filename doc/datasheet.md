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
by its threshold, 6.0 mV (ff_hot) to 7.8 mV (ss_cold) on average over 30 mismatch seeds, with a
sigma of 0.82 to 0.87 mV, so that 4.5 sigma stays within 2.3 to 11.7 mV (comparator bench,
schematic, run L at ss_cold and ff_hot; tt on 9563452). From READY the input is
frozen at VBL and M5 is clamped, so a second pulse does not move the held value. HOLD_RST clears H and READY, and TRACK begins again after the
reset taper and a dead clock.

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
| READY delay | 0.55 to 0.56 us after a 0.5 V peak (capture bench), up to 1.9 to 2.3 us over the eight linearity amplitudes, the longest after the 15 mV peak (linearity bench), extracted, run L; with the threshold at 12 mV, above the top of its 4.5-sigma range, 3.32 to 3.34 us after a 15 mV peak (comparator bench, schematic, run L) |
| VOUT settling | read VOUT at least 1 us after READY; the freeze of the input kicks VOUT by a few mV for about 0.2 us |
| ADC acquisition | the ADC's 2 pF sampling capacitor, behind its 500 Ohm switch, is preset to VBL and connects from 1 us after READY; VOUT dips by about 0.37 of its height above VBL (0.17 to 0.19 V at a 0.5 V peak, 0.35 to 0.38 V at 1.0 V) and is back within 0.5 mV of its value within 108 ns at 0.5 V and 163 ns at 1.0 V (tt, ss_cold); at 1.0 V it comes back 0.43 to 0.52 mV high (0.52 mV at ff_hot) and falls back over about 2 us, so an acquisition of 0.5 us samples a full-scale value up to 0.52 mV high there (capture bench, extracted, run L; design failures, F87) |
| baseline after CAL or HOLD_RST | VOUT can stand up to 1.1 mV above its pedestal when TRACK begins and falls back at 25 to 35 uV/us; 60 us after CAL_DONE or HOLD_RST's fall it lies within the pedestal's cycle of about 0.1 mV |
| rerunning CAL | pulse RST_N after a temperature change of more than 20 C (the trimmed pedestal moves by about 13 uV/C at worst) |

## Electrical characteristics

Limits are the specification's, and project rows are marked. Corners: tt (typical, 3.3 V, 27 C),
ss_cold (slow, 3.0 V, -20 C, resistors and capacitors high), ff_hot (fast, 3.6 V, 70 C, low).
Pedestal rows take 10 mismatch samples a corner, the comparator's 30 seeds. "Run L" is `.ci/run`
(`make test`) on a clean clone of commit 1ef5132 (extracted); the model sweeps name their own
commands. The capture bench reads the held value on the ADC's switched capacitor; the linearity,
sequence and pedestal benches keep a static 2 pF on VOUT, the worse load while tracking.

| parameter | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| held - peak, 0.5 V pulse, read on the ADC's capacitor | +-1.0 mV | +0.32 mV | +0.22 mV | +0.37 mV | extracted, run L |
| largest held - peak, 8 amplitudes 15 mV to 1.0 V (project) | +-1.0 mV | +0.74 mV | +0.58 mV | +0.86 mV | extracted, run L |
| INL, endpoint fit, 8 amplitudes | 1.0 mV | 0.073 mV | 0.068 mV | 0.086 mV | extracted, run L |
| INL, endpoint fit, 100 amplitudes | 1.0 mV | 0.034 mV | 0.044 mV | 0.025 mV | model, `make model-linearity` at 9440e85 |
| pedestal after CAL, read 60 us after CAL_DONE | +-1.5 mV (stretch 0.5) | -0.25..+0.14 mV over the 30 samples | | | extracted, run L |
| pedestal before trim | reported | -4.16..+7.39 mV over the 30 samples | | | extracted, run L |
| pedestal after CAL, 1000 dice | +-1.5 mV | -0.15..+0.15 mV | -0.13..+0.14 mV | -0.15..+0.19 mV | model, calibration record at c9b5822 |
| CAL_ERR rate, 1000 dice | | 0 | 0 | 0 | model, calibration record at c9b5822 |
| droop at 70 C over 10 us | +-10 uV/us (stretch 2) | -1.18 uV/us | -1.69 uV/us | -1.16 uV/us | extracted, run L |
| noise, 1 kHz to 1 MHz, the tracking loop and Ch's kT/C (.noise estimate) | 200 uV | 43.0 uV | 38.8 uV | 46.6 uV | extracted, run L |
| noise of the held value: the tracking part and VOUT in HOLD into the ADC, 1 kHz to 1 GHz, root sum of squares (.noise estimate, project) | 200 uV (stretch 150) | 75.7 uV | 66.7 uV | 84.1 uV | extracted, run L |
| loop phase margin at 9.2 uA | 45 deg | 59.3 deg | 61.4 deg | 55.9 deg | extracted, run L |
| buffer phase margin, the worse of the ADC's capacitor connected and not | 60 deg | 64.9 deg | 64.8 deg | 64.7 deg | buffer schematic, run L |
| ADC settling to 0.5 mV, 0.5 V pulse (project) | 300 ns | 106 ns | 105 ns | 108 ns | extracted, run L |
| ADC settling to 0.5 mV, 1.0 V pulse (project) | 300 ns | 163 ns | 156 ns | not within 0.5 us (0.52 mV high) | extracted, run L |
| READY threshold: sigma over 30 seeds; mean - 4.5 sigma to mean + 4.5 sigma (project) | 0.9 mV; 2 to 12 mV | 0.84 mV; 3.2 to 10.7 mV | 0.87 mV; 3.9 to 11.7 mV | 0.82 mV; 2.3 to 9.6 mV | comparator schematic, run L (tt: 9563452) |
| power at tt, analog | 300 uW | 277.2 uW | | | extracted, run L |
| power at tt, IBIAS 4.75 and 5.25 uA (project) | 300 uW | 263.6 and 290.9 uW | | | extracted, run L |
| power against the project's budget (project) | 255 uW | 277.2 uW (missed) | | | extracted, run L |
| power at the corners (reported) | | 277.2 uW | 247.8 uW | 311.0 uW | extracted, run L |
| model held - transistor held, 0.5 V | +-1.0 mV | -0.062 to +0.026 mV over the three corners | | | model bench on e9549cf |
| logic testbench failures | 0 | 0 | | | logic, run L |
| unknown outputs after reset | 0 | 0 | | | logic, run L |
| routed setup and hold slack, CLK at 10 MHz, 5 % derate, ss_n40C_1v60 and ff_n40C_1v95 | 0 ns | +4.341 ns, +0.174 ns | | | logic, run L |
| routing and DRC violations | 0 | 0 | | | logic, run L |
| states lost and decisions split, HOLD_RST, RST_N and cal_cmp swept across CLK's rise (routed netlist, SDF) | 0 | 0, 0 | | | logic, run L |

The held value's noise takes VOUT's noise in HOLD at trim codes 62, 64 and 66 and at eleven points
across X's linear range, and the worst of them; the ADC's own kT/C (45 uV on 2 pF) is not in it.

Not met: the power budget of 255 uW at tt that the project sets under the specification's 300 uW
(277.2 uW; design failures, F88); the ADC settling at 1.0 V and ff_hot (F87); CAL's code, one step
from the nearest on one die of 30 in run L and two in run K (F91); the slope of VOUT at the pedestal
read, which misses 10 uV/us in 26 of 30 samples, because VOUT runs in a cycle of about 0.1 mV at
the baseline (F40, F80). Of the loop's stretch rows, the margin at 1 % of the charging current
misses at tt and ff_hot (43.3 and 38.2 deg) and the time constant at 3 % at every corner (46.5 to
51.7 ns against 40).

## Curves

- Held value and INL against the input, model sweep and transistor points:
  ![held and INL](plots/held_inl.png)
- Pedestal after CAL, model dice and transistor samples:
  ![pedestal](plots/pedestal_histogram.png)
- A capture at tt: ![capture](plots/capture_tt.png)
- Droop at 70 C over 10 us of HOLD, 1.0 V and 15 mV held: ![droop](plots/droop_70c.png)
- Loop phase margin against M5's charging current: ![phase margin](plots/phase_margin.png)
- The drawn core: ![layout](plots/pdh_core_layout.png)

## Integration

- VBL must be the shaper's own baseline: the pedestal is referred to it, and CAL nulls the offset
  against it.
- IBIAS sets every current; 5 uA within a few percent keeps the figures above.
- HOLD_RST is the ADC controller's: raise it after the ADC has read, and hold it for 5 us or more.
- The ADC's sampling capacitor (2 pF through 500 Ohm in our benches) may be preset to VBL and
  connected 1 us or more after READY; give it 300 ns or more before it opens. After the dip of a
  full-scale value VOUT stands up to 0.52 mV high for about 2 us (ff_hot, F87), so a sample taken
  300 to 500 ns into the acquisition carries that much at full scale. A larger capacitor, or one
  preset further from the held value, dips VOUT further and needs longer.
- Keep CLK running from HOLD_RST's rise until one clock into TRACK, as the reset taper counts it.
- HOLD_RST and RST_N may change at any time: each is taken by one register at CLK's rise, so an
  edge near that rise moves the sequence by one clock at most. The routed logic was swept with
  these edges across CLK's rise at both Liberty corners with no lost state (row flow_edges; design
  failures F100, F102).

The curves are drawn by tools/plot_datasheet.py from run L's sign-off folder and the model's sweeps
(linearity at 9440e85, calibration at c9b5822), as `python3 tools/plot_datasheet.py
RUN build/model doc/plots` with RUN that clone's build/signoff/pdh; the capture and the layout by
tools/plot_capture.py (run H) and layout/plot_layout.py (commit b82553e), not redrawn since.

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
by its threshold, 5.7 mV (ff_hot) to 7.5 mV (ss_cold) with nominal devices and a mismatch sigma of
0.81 to 0.86 mV (comparator bench, 30 seeds, schematic, commit 1d2a554). From READY the input is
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
| READY delay | about 0.44 us after a 0.5 V peak, up to 1.9 us after a 15 mV peak (linearity bench, extracted, run I); with the threshold at the top of its 4.5-sigma range, 3.2 us (ss_cold) and 2.7 us (ff_hot) after a 15 mV peak (comparator bench, schematic, commit 640d4b0) |
| VOUT settling | read VOUT at least 1 us after READY; the freeze of the input kicks VOUT by a few mV for about 0.2 us |
| ADC acquisition | the ADC's 2 pF sampling capacitor, behind its 500 Ohm switch, is preset to VBL and connects from 1 us after READY; VOUT dips by about half its height above VBL (0.23 V at a 0.5 V peak, 0.46 to 0.48 V at 1.0 V) and is back within 0.5 mV of its value within 300 ns, so an acquisition of 0.5 us samples the held value (benches run it for 0.5 us) |
| baseline after CAL or HOLD_RST | VOUT can stand up to 1.1 mV above its pedestal when TRACK begins and falls back at 25 to 35 uV/us; 60 us after CAL_DONE or HOLD_RST's fall it lies within the pedestal's cycle of about 0.1 mV |
| rerunning CAL | pulse RST_N after a temperature change of more than 20 C (the trimmed pedestal moves by about 13 uV/C at worst) |

## Electrical characteristics

Limits are the specification's. Corners: tt (typical, 3.3 V, 27 C), ss_cold (slow, 3.0 V, -20 C,
resistors and capacitors high), ff_hot (fast, 3.6 V, 70 C, low). Pedestal rows take 10 mismatch
samples a corner. "Run I" is `.ci/run` (`make test`) on a clean clone of commit 9394c77
(extracted); the model sweeps name their own commands. "Run J" is single benches on the circuit of
commit b5dbcd7, whose buffer tail went from 15.5 to 22 uA ("Runs made by hand, outside CI", section "Run J"). The
rows of run I have not been rerun on that circuit, and their figures are of the earlier one.

| parameter | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| held - peak, 0.5 V pulse | +-1.0 mV | +0.23 mV | +0.16 mV | +0.27 mV | extracted, run I |
| held - peak, 0.5 V pulse, read on the ADC's capacitor, buffer tail at 22 uA | +-1.0 mV | +0.15 mV | +0.09 mV | +0.19 mV | extracted, run J |
| largest held - peak, 8 amplitudes 15 mV to 1.0 V | +-1.0 mV | +0.50 mV | +0.34 mV | +0.61 mV | extracted, run I |
| largest held - peak, 8 amplitudes, buffer tail at 22 uA | +-1.0 mV | +0.54 mV | +0.42 mV | +0.64 mV | extracted, run J |
| INL, endpoint fit, 8 amplitudes | 1.0 mV | 0.074 mV | 0.067 mV | 0.049 mV | extracted, run I |
| INL, endpoint fit, 100 amplitudes | 1.0 mV | 0.034 mV | 0.042 mV | 0.026 mV | model, `make model-linearity` |
| pedestal after CAL, read 60 us after CAL_DONE | +-1.5 mV (stretch 0.5) | -0.05..+0.12 mV | -0.08..+0.12 mV | -0.11..+0.08 mV | extracted, run I |
| pedestal before trim | reported | -5.7..+2.9 mV | -6.1..+3.1 mV | -5.0..+2.7 mV | extracted, run I |
| pedestal after CAL, 1000 dice | +-1.5 mV | -0.11..+0.12 mV | -0.11..+0.11 mV | -0.10..+0.11 mV | model, `make model-calibration` |
| CAL_ERR rate, 1000 dice | | 0 | 0 | 0 | model, `make model-calibration` |
| droop at 70 C over 10 us | +-10 uV/us (stretch 2) | +0.53 uV/us | -0.12 uV/us | +0.17 uV/us | extracted, run I |
| noise, 1 kHz to 1 MHz (.noise estimate) | 200 uV | 38 uV | 35 uV | 40 uV | extracted, run I |
| noise, tracking part: the loop's noise, 1 kHz to 1 MHz, and Ch's kT/C (.noise estimate) | | 37.2 uV | 34.2 uV | 38.7 uV | extracted, run J |
| noise of the held value: tracking part and VOUT in HOLD into the ADC, 1 kHz to 1 GHz, root sum of squares (.noise estimate, project row) | 200 uV (stretch 150) | 76.7 uV | 67.5 uV | 85.2 uV | extracted, run J |
| loop phase margin at 9.2 uA | 45 deg | 57.2 deg | 59.1 deg | 50.9 deg | extracted, run I |
| loop phase margin at 9.2 uA, buffer tail at 22 uA | 45 deg | 57.5 deg | 59.6 deg | 52.2 deg | extracted, run J |
| buffer phase margin, the worse of the ADC's capacitor connected and not | 60 deg | 61.5 deg | 61.4 deg | 61.5 deg | buffer schematic, run J |
| ADC settling to 0.5 mV, 0.5 V pulse (project row) | 300 ns | 170 ns | 152 ns | 182 ns | extracted, run J |
| ADC settling to 0.5 mV, 1.0 V pulse (project row) | 300 ns | 268 ns | 251 ns | 280 ns | extracted, run J |
| power at tt, analog | 300 uW | 293 uW | | | extracted, run I |
| power at tt, analog, buffer tail at 22 uA | 300 uW | 288.7 uW | | | extracted, run J |
| model held - transistor held, 0.5 V | +-1.0 mV | -0.044 mV | -0.053 mV | -0.020 mV | model bench, run I |
| logic testbench failures, 8 cases | 0 | 0 | | | logic, run I |
| unknown outputs after reset | 0 | 0 | | | logic, same |
| routed setup and hold slack, CLK at 10 MHz, 5 % derate, ss_n40C_1v60 and ff_n40C_1v95 | 0 ns | +36.5 ns, +0.08 ns | | | logic, run I |
| routing and DRC violations | 0 | 0 | | | logic, same |

The held value's noise takes VOUT's noise in HOLD at trim codes 62, 64 and 66 and at eleven points
across X's linear range, and the worst of them (code 66 at every corner); the ADC's own kT/C (45 uV
on 2 pF) is not in it.

Not met: the slope of VOUT at the pedestal read misses 10 uV/us in 23 of 30 samples (run I), because VOUT
runs in a cycle of about 0.1 mV at the baseline (design failures F40 and F80). The loop's margins at
3 % and 1 % of the charging current fall to 41.0 and 30.9 deg at ff_hot (stretch rows, 45 deg). In
run J they are 41.6 and 31.3 deg at ff_hot, and the margin at 1 % also misses at tt (39.6 deg) and
ss_cold (44.5 deg). In run J's pedestal bench, at two samples a corner, CAL ended one code from
the code with the smaller pedestal in one ff_hot sample (+0.095 against -0.062 mV), with the
earlier buffer as well as this one.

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
  connected 1 us or more after READY; give it 300 ns or more before it opens. A larger capacitor,
  or one preset further from the held value, dips VOUT further and needs longer.
- Keep CLK running from HOLD_RST's rise until one clock into TRACK, as the reset taper counts it.
- HOLD_RST and RST_N may change at any time: each is taken by one register at CLK's rise, so an
  edge near that rise moves the sequence by one clock at most. The routed logic was swept with
  these edges across CLK's rise at both Liberty corners with no lost state (row flow_edges; design
  failures F100, F102).

The curves are drawn by tools/plot_datasheet.py (`make datasheet-plots`) from run I and the model's
sweeps (`make model-linearity model-calibration` on commit 9394c77); the capture and the layout by
tools/plot_capture.py (run H) and layout/plot_layout.py (commit b82553e).

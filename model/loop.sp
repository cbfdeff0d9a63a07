* model loop: the closed loop from the input to VOUT near the peak, M5 at 3 % of the maximum
* charging current (a bench sink of 0.276 uA on H), TRACK at 0.8 V, code 64
* The loop is broken at the op-amp's (-) input: 1 TH keeps it closed at dc, 1 TF injects the test
* signal. 1/CL - 1 = 1/T = TAU s + B s^2 at low frequency: TAU from the imaginary part at 20 kHz, B
* from the change of the real part between 20 and 200 kHz, which removes the finite dc gain's term.
.option klu
vin vin_src 0 0.8
lbrk swf inn 1T
cinj inn inj 1T
vinj inj 0 dc 0 ac 1
isink h 0 0.276u

.control
ac lin 10 20k 200k
let t = -v(swf)/v(inn)
let inv = 1/t
let w1 = 2*pi*20e3
let w2 = 2*pi*200e3
let tau_ns = imag(inv[0])/w1*1e9
let b_ns2 = -(real(inv[9]) - real(inv[0]))/(w2^2 - w1^2)*1e18
print tau_ns b_ns2
.endc
.end

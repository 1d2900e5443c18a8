conveyor noise bench
* ------------------------------------------------------------------------------
* noise.spice    conveyor noise at 1 nA as seen by the code
* ------------------------------------------------------------------------------

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* ==============================================================================
* Conveyor at 1 nA
* ==============================================================================

Vdd      vdd    0      {vdd}

* bias block, loaded as in the channel
.include $ROOT/bench/include/bias_feed.spice
Xintegrator_load vdd 0 ibn_int vdump integrator_load

* The bench resistors are noiseless, so the figures hold the conveyor alone.
Vcmd     vcmd_s 0      0.5
Rcmd     vcmd_s vcmd   1k      noisy=0
Vce      vce_s  0      0.5
Rce      vce_s  vce    100      noisy=0

Rs       we     e      5k      noisy=0
Cdl      e      vce    1n
Rct      e      vce    100meg  noisy=0
Iin      vce    e      DC 1n AC 1

* iout current noise appears as volts per root hertz on nout
Vout     vo     0      0.5
Vam      vo     iout   0
Hmeas    nout   0      Vam     1

Vdemi    dem_in 0      0
Xdembuf  dem    dem_in vdd 0 sg13g2_buf_2

Xdut     vdd 0 we vcmd iout dem ibp_conv ibn_conv conveyor

* ==============================================================================
* Noise per frame
* ==============================================================================

* The integrator takes a window of tw every tframe, so the charge noise of
* one frame is the integral of S(f) (sin(pi f tw) / (pi f))^2. The window
* term swings with a period of 1/tw in f, so above 20 kHz the spectrum is
* taken on a linear grid of 2 kHz steps, and the sum runs from 1 Hz to 5 MHz.
.control
set num_threads=1
let tw     = 12.8u
let tframe = 28.8u
let lsb    = 5.6f
let band   = 1k

noise v(nout) iin dec 50 1 20k
noise v(nout) iin lin 2491 20k 5meg

* low band, spectra in noise1
setplot noise1
let s_out   = onoise_spectrum^2
let s_in    = inoise_spectrum^2
let f       = frequency
let weight  = (sin(pi * f * const.tw) / (pi * f))^2
let q_low   = integ(s_out * weight)
let plain   = integ(s_in)
let q2_low  = q_low[length(f) - 1]

* 1 kHz lies on the decade grid, 50 points per decade above 1 Hz
let n_band  = 50 * log10(const.band)
let i2_band = plain[n_band]

* high band, spectra in noise3
setplot noise3
let s_out   = onoise_spectrum^2
let f       = frequency
let weight  = (sin(pi * f * noise1.tw) / (pi * f))^2
let q_high  = integ(s_out * weight)
let q2_high = q_high[length(f) - 1]

* per-frame charge, its current over the window, and that current in 1 kHz
let q_frame   = sqrt(noise1.q2_low + q2_high)
let i_frame   = q_frame / noise1.tw
let frame_lsb = q_frame / noise1.lsb
let i_band    = i_frame * sqrt(2 * noise1.band * noise1.tframe) * 1e12
let i_plain   = sqrt(noise1.i2_band) * 1e12
echo "input_pa_rms = $&i_band"
echo "input_pa_rms_plain = $&i_plain"
echo "frame_noise_lsb = $&frame_lsb"
.endc

.end

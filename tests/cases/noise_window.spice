frame noise arithmetic on a known resistor
* ------------------------------------------------------------------------------
* noise_window.spice    frame noise arithmetic against a resistor
* ------------------------------------------------------------------------------

* Run: ngspice -b tests/cases/noise_window.spice (exit status 0 on a pass).
* The control block below repeats the arithmetic of the conveyor noise bench
* line for line; only the circuit differs. A 1 MOhm resistor at 27 C gives
* white current noise 4kT/R, for which the frame integral has a closed form.

* ==============================================================================
* Known source
* ==============================================================================

Rtest    a      0      1meg
Vam      a      0      0
Hmeas    nout   0      Vam     1
Iin      0      a      DC 0 AC 1

* ==============================================================================
* Noise per frame, as in the conveyor noise bench
* ==============================================================================

.control
let passed = 0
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

* ==============================================================================
* Known answer
* ==============================================================================

* S = 4kT/R. The window integral from 0 to infinity is tw/2; the part below
* 1 Hz is tw^2 x 1 Hz and the part above 5 MHz is 1 / (2 pi^2 5 MHz).
let s_white  = 4 * boltz * (27 + 273.15) / 1meg
let q2_known = s_white * (const.tw / 2 - const.tw^2 - 1 / (2 * pi^2 * 5meg))
let q_known  = sqrt(q2_known)
let band_known  = q_known / const.tw * sqrt(2 * const.band * const.tframe) * 1e12
let plain_known = sqrt(s_white * (const.band - 1)) * 1e12
let lsb_known   = q_known / const.lsb
echo "known_input_pa_rms = $&band_known"
echo "known_input_pa_rms_plain = $&plain_known"
echo "known_frame_noise_lsb = $&lsb_known"

let error_band  = abs(i_band / band_known - 1) * 100
let error_plain = abs(i_plain / plain_known - 1) * 100
let error_lsb   = abs(frame_lsb / lsb_known - 1) * 100
echo "check_error_pct = $&error_band $&error_plain $&error_lsb"
if error_band < 1
  if error_plain < 1
    if error_lsb < 1
      let const.passed = 1
    end
  end
end
if const.passed = 1
  echo "noise_window check passed"
  quit 0
end
echo "noise_window check FAILED"
quit 1
.endc

.end

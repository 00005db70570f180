* ============================================================================
* tuning_noise.sp   baseband noise and gain of the tuning path
* ============================================================================
* Follows the oscillator level's bench at the lock point. The fields in braces
* are filled by benches/tuning.py.

* ----------------------------------------------------------------------------
* Frequency deviation, 1 V for 1 Hz
* ----------------------------------------------------------------------------
* Each node voltage is weighted by its measured frequency sensitivity, so the
* parts of one source that reach several nodes add with their signs.
Bfreq   freq   0  v = {deviation}

* noise input, not connected to the circuit
Vnoise  nin    0  dc 0 ac 1
Rnoise  nin    0  1k

.control
set wr_singlescale
set filetype=binary

* frequency noise with every source's share
noise v(freq) Vnoise dec {per_decade} {low:g} {high:g} 1
setplot noise1
write {name}_noise.raw

* one tap at the gates' side
noise v({tap}) Vnoise lin 1 {tap_hz:g} {tap_hz:g}
let tap_density = onoise_spectrum
print tap_density

* gain from vtune, with the follower and the gate lines
ac dec {per_decade} {low:g} {high:g}
wrdata {name}_gain.txt real(v(freq)) imag(v(freq))
.endc

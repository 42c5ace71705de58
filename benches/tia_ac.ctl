* ============================================================================
* tia_ac.ctl -- operating point, transimpedance and input noise
* ============================================================================

.control
set filetype=ascii

* operating point, no input
op
write tia_op.raw

* transimpedance to 100 GHz
ac dec 100 10meg 100g
write tia_ac.raw v(out)

* input-referred noise over the noise span
noise v(out) iin dec 100 10meg 15.2g
setplot noise1
write tia_noise.raw inoise_spectrum

* transimpedance at exactly 15 GHz
* This runs last, as a second ac plot ahead of the noise analysis moves the
* noise spectrum from plot noise1 to noise2.
ac lin 1 15g 15g
write tia_span.raw v(out)
.endc

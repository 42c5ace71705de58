* ============================================================================
* tia_step.ctl -- photocurrent step response
* ============================================================================

.control
set filetype=ascii
tran 0.2p 1n
write tia_step.raw v(out)
.endc

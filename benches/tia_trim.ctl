* ============================================================================
* tia_trim.ctl -- transimpedance at 10 MHz at each trim code
* ============================================================================

* One run steps the parameter trim through the codes, so that every code sees
* the same mismatch sample. Each code writes tia_trimN.raw, the 10 MHz AC
* point of v(out) with the supply and trim pin levels of the code's own
* operating point, which the post compares with the code.
.control
set filetype=ascii
foreach code 0 1 2 3
  alterparam trim = $code
  reset

  * operating point of the code
  op
  set operating = $curplot

  * transimpedance at 10 MHz
  ac lin 1 10meg 10meg
  let vcc_dc   = {$operating}.v(vcc)
  let trim0_dc = {$operating}.v(trim0)
  let trim1_dc = {$operating}.v(trim1)
  write tia_trim{$code}.raw v(out) vcc_dc trim0_dc trim1_dc
end
.endc

* fuse_read_tb with the links of bit 0 and bit 1 swapped
* A deliberate wiring fault: bit 0's link sits on bit 1's pins and bit 1's
* link on bit 0's, so pattern 1 and pattern 2 read back with both bits wrong.
XDUT VCC 0 FS0 FS1 F0 F1 TRIM0 TRIM1 TRIMB0 TRIMB1 fuse_read
VCC VCC 0 PWL(0 0 {tramp} {vdd})
CT0 TRIM0 0 10f m=1
CT1 TRIM1 0 10f m=1
.param bit0 = {pattern - 2 * floor(pattern / 2)}
.param bit1 = {floor(pattern / 2)}
.global sub!
VSUB sub! 0 0
.if (bit0 == 1)
RBLOWN0 FS1 F1 {rblown}
.else
XLINK0 FS1 F1 fuse_link
.endif
.if (bit1 == 1)
RBLOWN1 FS0 F0 {rblown}
.else
XLINK1 FS0 F0 fuse_link
.endif

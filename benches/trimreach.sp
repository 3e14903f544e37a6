* andonreset trim reach: the lowest and highest codes on a 1 ms ramp to 1.98 V
.include $ROOT/spice/andonreset.spice
.include $ROOT/benches/threshold_fixture.sp

.save v(VDD) v(DET)
.control
set wr_singlescale
set wr_vecnames
* 15 digits: points that ngspice adds at a breakpoint lie closer than the default 9 digits print
set numdgt=15
foreach code 0 15
  alterparam code = $code
  reset
  tran 0.5u 1.05m 0 0.5u
  wrdata code_{$code}.txt v(vdd) v(det)
  destroy all
end
.endc
.end

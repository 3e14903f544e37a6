* andonreset on a 1 ms ramp to 1.98 V, trim code from param code
* supply through its source impedance
Vsupply supply 0 pwl(0 0 1m 1.98 1.05m 1.98)
Rsupply supply VDD 1
Cdecouple VDD 0 100n
Xmacro VDD 0 TRIM3 TRIM2 TRIM1 TRIM0 REARM DET RST andonreset
Crst RST 0 1p
Cdet DET 0 50f

* fuse ties: 1 kohm to VDD for a 1, to VSS for a 0
.param code=0
.param trim3={floor(code / 8)} trim2={floor(code / 4) - 2 * floor(code / 8)}
.param trim1={floor(code / 2) - 2 * floor(code / 4)} trim0={code - 2 * floor(code / 2)}
Rtrim3_high TRIM3 VDD {1k + (1 - trim3) * 1e12}
Rtrim3_low TRIM3 0 {1k + trim3 * 1e12}
Rtrim2_high TRIM2 VDD {1k + (1 - trim2) * 1e12}
Rtrim2_low TRIM2 0 {1k + trim2 * 1e12}
Rtrim1_high TRIM1 VDD {1k + (1 - trim1) * 1e12}
Rtrim1_low TRIM1 0 {1k + trim1 * 1e12}
Rtrim0_high TRIM0 VDD {1k + (1 - trim0) * 1e12}
Rtrim0_low TRIM0 0 {1k + trim0 * 1e12}
Rrearm REARM 0 1k

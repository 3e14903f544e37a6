* andonreset: trimmed power-on reset and brown-out detector, 1.8 V domain
.subckt andonreset VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 REARM DET RST
Xbias VDD VSS PB NB REFOK por_bmref
Xdetect VDD VSS PB NB REFOK TRIM3 TRIM2 TRIM1 TRIM0 REARM lo ab por_vdet
Xdecide VDD VSS ab lo por_schmitt
Xtimer VDD VSS PB lo cap por_timer
Xwait VDD VSS cap wt por_schmitt
Xdrive VDD VSS wt lo RST DET por_outbuf

* estimated wire load between blocks
Cpb PB VSS 5f
Cnb NB VSS 5f
Crefok REFOK VSS 5f
Cab ab VSS 5f
Clo lo VSS 5f
Ccap cap VSS 5f
Cwt wt VSS 5f
.ends andonreset

* andonreset: trimmed power-on reset and brown-out detector, 1.8 V domain
.subckt andonreset VDD VSS TRIM3 TRIM2 TRIM1 TRIM0 REARM DET RST
Xbias VDD VSS PB NB REFOK por_bmref
Xsettle VDD VSS PB NB REFOK REARM lo wt hold sc frc por_settle
Xhold VDD VSS sc hold por_schmitt
Xstack VDD VSS PB NB frc tb3 tb2 tb1 tb0 hb yb por_vstack
Xdetect VDD VSS NB REFOK TRIM3 TRIM2 TRIM1 TRIM0 frc lo yb ab tb3 tb2 tb1 tb0 hb por_vdet
Xdecide VDD VSS ab lo por_schmitt
Xtimer VDD VSS PB lo wt cap tc por_timer
Xwait VDD VSS tc wt por_schmitt
Xdrive VDD VSS wt lo RST DET por_outbuf

* estimated wire load between blocks
Cpb PB VSS 5f
Cnb NB VSS 5f
Crefok REFOK VSS 5f
Csc sc VSS 5f
Chold hold VSS 5f
Cfrc frc VSS 5f
Cyb yb VSS 5f
Ctb3 tb3 VSS 5f
Ctb2 tb2 VSS 5f
Ctb1 tb1 VSS 5f
Ctb0 tb0 VSS 5f
Chb hb VSS 5f
Cab ab VSS 5f
Clo lo VSS 5f
Ccap cap VSS 5f
Cwt wt VSS 5f
Ctc tc VSS 5f
.ends andonreset

* cml2cmos, deser8 and div8 at 2 Gb/s
.option warn=1

* supplies, one source for each block measured
Vcc vcc 0 {vdd}
Vccd vccd 0 {vdd}
Vddd vddd 0 {vdd_lv}
Vccc vccc 0 {vdd}
Vddc vddc 0 {vdd_lv}
Vdds vdds 0 {vdd_lv}
Vddv vddv 0 {vdd_lv}
Vdd vdd 0 {vdd_lv}

* bias as in the lane, with the wire load of vbn across the die, est.
Xbias vbn vbp vcc 0 bias_gen
Xtb vbn vbt vcc 0 tail_bias
Cvbn vbn 0 200f

* PRBS7 at 2 Gb/s, collector level behind 400 ohm, seed 0x7F, first bit at 640 ps
Vdatp datp_o vcc PWL(
+ 0.0p -0.30 3625.0p -0.30 3655.0p -0.00 4125.0p -0.00 4155.0p -0.30 6625.0p -0.30 6655.0p -0.00 7625.0p -0.00
+ 7655.0p -0.30 9625.0p -0.30 9655.0p -0.00 10125.0p -0.00 10155.0p -0.30 10625.0p -0.30 10655.0p -0.00 11125.0p -0.00
+ 11155.0p -0.30 12625.0p -0.30 12655.0p -0.00 14625.0p -0.00 14655.0p -0.30 15625.0p -0.30 15655.0p -0.00 16125.0p -0.00
+ 16155.0p -0.30 17625.0p -0.30 17655.0p -0.00 18125.0p -0.00 18155.0p -0.30 18625.0p -0.30 18655.0p -0.00 19625.0p -0.00
+ 19655.0p -0.30 20625.0p -0.30 20655.0p -0.00 22125.0p -0.00 22155.0p -0.30 22625.0p -0.30 22655.0p -0.00 23125.0p -0.00
+ 23155.0p -0.30 23625.0p -0.30 23655.0p -0.00 24125.0p -0.00 24155.0p -0.30 25125.0p -0.30 25155.0p -0.00 27625.0p -0.00
+ 27655.0p -0.30 28125.0p -0.30 28155.0p -0.00 28625.0p -0.00 28655.0p -0.30 30625.0p -0.30 30655.0p -0.00 32125.0p -0.00
+ 32155.0p -0.30 33625.0p -0.30 33655.0p -0.00 34125.0p -0.00 34155.0p -0.30 35125.0p -0.30 35155.0p -0.00 35625.0p -0.00
+ 35655.0p -0.30 36625.0p -0.30 36655.0p -0.00 37625.0p -0.00 37655.0p -0.30 38125.0p -0.30 38155.0p -0.00 39125.0p -0.00
+ 39155.0p -0.30 39625.0p -0.30 39655.0p -0.00 40125.0p -0.00 40155.0p -0.30 40625.0p -0.30 40655.0p -0.00 41625.0p -0.00
+ 41655.0p -0.30 42125.0p -0.30 42155.0p -0.00 44125.0p -0.00 44155.0p -0.30 44625.0p -0.30 44655.0p -0.00 45625.0p -0.00
+ 45655.0p -0.30 47125.0p -0.30 47155.0p -0.00 48125.0p -0.00 48155.0p -0.30 48625.0p -0.30 48655.0p -0.00 49125.0p -0.00
+ 49155.0p -0.30 50125.0p -0.30 50155.0p -0.00 50625.0p -0.00 50655.0p -0.30 51125.0p -0.30 51155.0p -0.00 52625.0p -0.00
+ 52655.0p -0.30 53125.0p -0.30 53155.0p -0.00 54625.0p -0.00 54655.0p -0.30 55625.0p -0.30 55655.0p -0.00 56625.0p -0.00
+ 56655.0p -0.30 57625.0p -0.30 57655.0p -0.00 58125.0p -0.00 58155.0p -0.30 58625.0p -0.30 58655.0p -0.00 59125.0p -0.00
+ 59155.0p -0.30 59625.0p -0.30 59655.0p -0.00 60125.0p -0.00 60155.0p -0.30 60625.0p -0.30 60655.0p -0.00 64125.0p -0.00
+ 64155.0p -0.30 67125.0p -0.30 67155.0p -0.00 67625.0p -0.00 67655.0p -0.30 70125.0p -0.30 70155.0p -0.00 71125.0p -0.00
+ 71155.0p -0.30 73125.0p -0.30 73155.0p -0.00 73625.0p -0.00 73655.0p -0.30 74125.0p -0.30 74155.0p -0.00 74625.0p -0.00
+ 74655.0p -0.30 76125.0p -0.30 76155.0p -0.00 78125.0p -0.00 78155.0p -0.30 79125.0p -0.30 79155.0p -0.00 79625.0p -0.00
+ 79655.0p -0.30 81125.0p -0.30 81155.0p -0.00 81625.0p -0.00 81655.0p -0.30 82125.0p -0.30 82155.0p -0.00 83125.0p -0.00
+ 83155.0p -0.30 84125.0p -0.30 84155.0p -0.00 )
Vdatn datn_o vcc PWL(
+ 0.0p -0.00 3625.0p -0.00 3655.0p -0.30 4125.0p -0.30 4155.0p -0.00 6625.0p -0.00 6655.0p -0.30 7625.0p -0.30
+ 7655.0p -0.00 9625.0p -0.00 9655.0p -0.30 10125.0p -0.30 10155.0p -0.00 10625.0p -0.00 10655.0p -0.30 11125.0p -0.30
+ 11155.0p -0.00 12625.0p -0.00 12655.0p -0.30 14625.0p -0.30 14655.0p -0.00 15625.0p -0.00 15655.0p -0.30 16125.0p -0.30
+ 16155.0p -0.00 17625.0p -0.00 17655.0p -0.30 18125.0p -0.30 18155.0p -0.00 18625.0p -0.00 18655.0p -0.30 19625.0p -0.30
+ 19655.0p -0.00 20625.0p -0.00 20655.0p -0.30 22125.0p -0.30 22155.0p -0.00 22625.0p -0.00 22655.0p -0.30 23125.0p -0.30
+ 23155.0p -0.00 23625.0p -0.00 23655.0p -0.30 24125.0p -0.30 24155.0p -0.00 25125.0p -0.00 25155.0p -0.30 27625.0p -0.30
+ 27655.0p -0.00 28125.0p -0.00 28155.0p -0.30 28625.0p -0.30 28655.0p -0.00 30625.0p -0.00 30655.0p -0.30 32125.0p -0.30
+ 32155.0p -0.00 33625.0p -0.00 33655.0p -0.30 34125.0p -0.30 34155.0p -0.00 35125.0p -0.00 35155.0p -0.30 35625.0p -0.30
+ 35655.0p -0.00 36625.0p -0.00 36655.0p -0.30 37625.0p -0.30 37655.0p -0.00 38125.0p -0.00 38155.0p -0.30 39125.0p -0.30
+ 39155.0p -0.00 39625.0p -0.00 39655.0p -0.30 40125.0p -0.30 40155.0p -0.00 40625.0p -0.00 40655.0p -0.30 41625.0p -0.30
+ 41655.0p -0.00 42125.0p -0.00 42155.0p -0.30 44125.0p -0.30 44155.0p -0.00 44625.0p -0.00 44655.0p -0.30 45625.0p -0.30
+ 45655.0p -0.00 47125.0p -0.00 47155.0p -0.30 48125.0p -0.30 48155.0p -0.00 48625.0p -0.00 48655.0p -0.30 49125.0p -0.30
+ 49155.0p -0.00 50125.0p -0.00 50155.0p -0.30 50625.0p -0.30 50655.0p -0.00 51125.0p -0.00 51155.0p -0.30 52625.0p -0.30
+ 52655.0p -0.00 53125.0p -0.00 53155.0p -0.30 54625.0p -0.30 54655.0p -0.00 55625.0p -0.00 55655.0p -0.30 56625.0p -0.30
+ 56655.0p -0.00 57625.0p -0.00 57655.0p -0.30 58125.0p -0.30 58155.0p -0.00 58625.0p -0.00 58655.0p -0.30 59125.0p -0.30
+ 59155.0p -0.00 59625.0p -0.00 59655.0p -0.30 60125.0p -0.30 60155.0p -0.00 60625.0p -0.00 60655.0p -0.30 64125.0p -0.30
+ 64155.0p -0.00 67125.0p -0.00 67155.0p -0.30 67625.0p -0.30 67655.0p -0.00 70125.0p -0.00 70155.0p -0.30 71125.0p -0.30
+ 71155.0p -0.00 73125.0p -0.00 73155.0p -0.30 73625.0p -0.30 73655.0p -0.00 74125.0p -0.00 74155.0p -0.30 74625.0p -0.30
+ 74655.0p -0.00 76125.0p -0.00 76155.0p -0.30 78125.0p -0.30 78155.0p -0.00 79125.0p -0.00 79155.0p -0.30 79625.0p -0.30
+ 79655.0p -0.00 81125.0p -0.00 81155.0p -0.30 81625.0p -0.30 81655.0p -0.00 82125.0p -0.00 82155.0p -0.30 83125.0p -0.30
+ 83155.0p -0.00 84125.0p -0.00 84155.0p -0.30 )
Rdatp datp_o datp 400
Rdatn datn_o datn 400

* data latch clock at EF level, rising at the falling edge of the converted clock
Vckdp ckdp_o vcc PULSE(-0.8 -1.1 500p 30p 30p 220p 500p)
Vckdn ckdn_o vcc PULSE(-1.1 -0.8 500p 30p 30p 220p 500p)
Rckdp ckdp_o ckdp 50
Rckdn ckdn_o ckdn 50
Xlatd datp datn ckdp ckdn dinp dinn vbt vcc 0 cml_latch

* 2 GHz clock at collector level through a transparent latch
Vcksp cksp_o vcc PULSE(-0.3 0 500p 30p 30p 220p 500p)
Vcksn cksn_o vcc PULSE(0 -0.3 500p 30p 30p 220p 500p)
Rcksp cksp_o cksp 400
Rcksn cksn_o cksn 400
Vtrp trp vcc -0.8
Vtrn trn vcc -1.1
Xlatc cksp cksn trp trn ckinp ckinn vbt vcc 0 cml_latch

* converters
Xconvd dinp dinn d vbn vccd vddd 0 cml2cmos
Xconvc ckinp ckinn ck2g vbn vccc vddc 0 cml2cmos

* converter output wire, est.
Cd d 0 20f
Cck2g ck2g 0 20f

* deserialiser and divider
Xdes d ckt ld q0 q1 q2 q3 q4 q5 q6 q7 vdds 0 deser8
Xdiv ck2g ckt ld wclk vddv 0 div8

* seven more deser8 (14 fF at each clock pin) and 20 fF of wire per deser8, est.
Cckt ckt 0 280f
Cld ld 0 280f

* logic clock and data inputs with their wire, est.
Cwclk wclk 0 30f
Cq0 q0 0 10f
Cq1 q1 0 10f
Cq2 q2 0 10f
Cq3 q3 0 10f
Cq4 q4 0 10f
Cq5 q5 0 10f
Cq6 q6 0 10f
Cq7 q7 0 10f

.tran 2p 85.64n 0 5p

.control
run
set wr_singlescale
set wr_vecnames
wrdata deser.txt v(vcc) v(vdd) v(ck2g) v(d) v(ckt) v(ld) v(wclk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(xconvd.sp) v(xconvd.sn) v(dinp) v(dinn) v(ckinp) v(ckinn) i(vccd) i(vddd) i(vccc) i(vddc) i(vdds) i(vddv)
.endc
.end

* cml2cmos clock converter at 2 GHz, with the 1.2 V rail up, ramping and down
.option warn=1
.csparam vdd_lv_value = {vdd_lv}

* supplies
Vcc vcc 0 {vdd}
Vccc vccc 0 {vdd}
Vdd vdd 0 {vdd_lv}
Vss vss 0 0

* bias, with the wire load of vbn across the die, est.
Xbias vbn vbp vcc vss bias_gen
Xtb vbn vbt vcc vss tail_bias
Cvbn vbn vss 200f

* 2 GHz clock at collector level through a transparent latch, as in the lane
Vcksp cksp_o vcc PULSE(-0.3 0 500p 30p 30p 220p 500p)
Vcksn cksn_o vcc PULSE(0 -0.3 500p 30p 30p 220p 500p)
Rcksp cksp_o cksp 400
Rcksn cksn_o cksn 400
Vtrp trp vcc -0.8
Vtrn trn vcc -1.1
Xlatc cksp cksn trp trn ckinp ckinn vbt vcc vss cml_latch

* converter and its lane load: div8, the fan-out of the ck2g tree and wires, est.
Xconv ckinp ckinn ck2g vbn vccc vdd vss cml2cmos
Cck2g ck2g vss 20f
Xdiv ck2g ckt ld wclk vdd vss div8
Cckt ckt vss 280f
Cld ld vss 280f
Cwclk wclk vss 30f

.control
* Drain, gate, source and bulk of every sg13_lv device in cml2cmos. The list
* follows the schematic and must change with it.
set terminals = ( xconv.sp xconv.vctl vss vss xconv.sn xconv.vctl vss vss xconv.sr xconv.vctl vss vss )
set terminals = ( $terminals xconv.ed xconv.sr xconv.es vss xconv.vctl xconv.vref xconv.es vss )
set terminals = ( $terminals xconv.ed xconv.ed vdd vdd xconv.vctl xconv.ed vdd vdd )
set terminals = ( $terminals xconv.ad xconv.sp xconv.as vss xconv.ao xconv.sn xconv.as vss )
set terminals = ( $terminals xconv.ad xconv.ad vdd vdd xconv.ao xconv.ad vdd vdd xconv.as xconv.vctl vss vss )
set terminals = ( $terminals xconv.ob xconv.ao vss vss xconv.ob xconv.ao vdd vdd )
set terminals = ( $terminals ck2g xconv.ob vss vss ck2g xconv.ob vdd vdd )
set terminals = ( $terminals vss vdd xconv.sp xconv.sp vss vdd xconv.sn xconv.sn vss vdd xconv.sr xconv.sr )
let devices = 19
if $#terminals <> 4 * devices
  echo "error: $#terminals terminals listed for 19 devices"
  quit 1
end

let half = vdd_lv_value / 2
echo "vdd_lv_v = $&vdd_lv_value"
set analyses = ( )
set figures = ( )

* rail up: common mode, duty cycle and device voltages over 10 ns
tran 2p 10n
set analyses = ( $analyses $curplot )
set figures = ( $figures lv_pair_max_v )
meas tran cm_p avg v(xconv.sp) from=5n to=9n
meas tran cm_n avg v(xconv.sn) from=5n to=9n
let cm_in_v = (cm_p + cm_n) / 2
echo "cm_in_v = $&cm_in_v"

meas tran rise_a when v(ck2g)=$&half rise=1 td=5n
meas tran rise_b when v(ck2g)=$&half rise=2 td=5n
meas tran fall_a when v(ck2g)=$&half fall=1 td=5n
meas tran fall_b when v(ck2g)=$&half fall=2 td=5n
let fall_next = fall_a
if fall_a < rise_a
  let fall_next = fall_b
end
let duty_pct = 100 * (fall_next - rise_a) / (rise_b - rise_a)
echo "duty_pct = $&duty_pct"

* rail down, vcc up and the clock running
alter vdd dc = 0
tran 2p 3n
set analyses = ( $analyses $curplot )
set figures = ( $figures lv_pair_max_v_vdd_off )

* rail ramping from 0 V with the input held, as at power-up
dc vdd 0 $&vdd_lv_value 0.01
set analyses = ( $analyses $curplot )
set figures = ( $figures lv_pair_max_v_vdd_ramp )

* Lists index from 1 in ngspice. The loop counter lives in the const plot
* because every analysis has its own plot.
setplot const
let n = 1
let count = $#analyses
while n <= count
  setplot $analyses[$&n]
  let pair_max = 0
  let k = 0
  while k < devices
    let i = 4 * k + 1
    while i < 4 * k + 4
      set net_a = $terminals[$&i]
      let j = i + 1
      while j <= 4 * k + 4
        set net_b = $terminals[$&j]
        let span = vecmax(abs(v($net_a) - v($net_b)))
        if span > pair_max
          let pair_max = span
        end
        let j = j + 1
      end
      let i = i + 1
    end
    let k = k + 1
  end
  echo "$figures[$&n] = $&pair_max"
  setplot const
  let n = n + 1
end
rusage time
.endc
.end

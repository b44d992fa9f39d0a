Capacitance at the clock pads at 16 GHz: pad, clamps, termination and clk_buf's input
.include $ROOT/benches/clock_in.spice
.option warn=1

vcc vcc 0 {vdd}

* Differential test voltage at the pads, AC-coupled so that the termination
* keeps its own common mode; the clock source stays on as the 50 ohm driver
vtestp testp 0 dc 0 ac 0.5
vtestn testn 0 dc 0 ac -0.5
ctestp testp padp 1
ctestn testn padn 1

.control
set num_threads=1
ac lin 3 8g 16g
let f = frequency
* Current into the pad from each test source, and its capacitive part
let yp = -i(vtestp) / 0.5
let yn = i(vtestn) / 0.5
let cp = imag(yp) / (2 * pi * f) * 1e15
let cn = imag(yn) / (2 * pi * f) * 1e15
let gp = real(yp) * 1e3
meas ac c_p_ff find cp at=16g
meas ac c_n_ff find cn at=16g
meas ac c_p_8g_ff find cp at=8g
meas ac g_p_ms find gp at=16g
let c_side = c_p_ff
if c_n_ff > c_side
  let c_side = c_n_ff
end
echo "c_side_ff = $&c_side"
rusage time
.endc
.end

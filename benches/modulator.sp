* modulator: whole ZAP-HUSH modulator on transistors, +0.2 V differential DC

.include $ROOT/spice/zh_int1.spice
.include $ROOT/spice/zh_int2.spice
.include $ROOT/spice/zh_modulator.spice

.param vsupply={vdd}

.param cycles=256
.csparam cycles={cycles}
.csparam t_stop={20u + (34 + 3.25 + cycles) * 3.90625u}

* supply ramp and bench references
vdd vdd 0 pwl(0 0 10u {vsupply})
vss vss 0 0
vrp refp_src 0 0.8
vrn refn_src 0 0.4
vcm cm_src 0 0.6
rrp refp_src vrefp 50
rrn refn_src vrefn 50
rcm cm_src vcm 50
* decoupling at the pins, as on the board
crp vrefp 0 100p
crn vrefn 0 100p
ccm vcm 0 100p

* +0.2 V differential at 0.6 V common mode, 10 kohm per side
vinp inp_src 0 0.7
vinn inn_src 0 0.5
rinp inp_src inp 10k
rinn inn_src inn 10k

* 256 kHz clock from 20 us; RSTN low for 34 cycles, released midway through a low half
vclk clk_src 0 pulse(0 {vsupply} 20u 2n 2n 1.95112u 3.90625u)
rclk clk_src clk 50
vrstn rstn_src 0 pwl(0 0 155.74u 0 155.742u {vsupply})
rrstn rstn_src rstn 50

xmod inp inn vrefp vrefn vcm clk rstn bs vdd vss zh_modulator

* BS drives a logic input
xload bs_load bs vdd vss sg13g2_inv_1

.control
set num_threads=1
let period = 3.90625e-6
save v(bs) v(vdd) v(xmod.rst) v(xmod.y1p) v(xmod.y1n) v(xmod.y2p) v(xmod.y2n) v(xmod.s1p) v(xmod.s1n) i(vdd)
tran 2n $&t_stop 0 40n

* a run that stopped early gives no figures
let reached = time[length(time) - 1]
if reached lt t_stop - 1e-9
  echo "run stopped at $&reached s"
  quit 1
end

meas tran vsupply find v(vdd) at=30u
let vhalf = vsupply / 2

* the counted window opens with the phi1 in which the synchronised reset ends
meas tran t_first when v(xmod.rst)=$&vhalf fall=last
let t_end = t_first + cycles * period

* a late reset edge would push samples past the run, where a failed measure
* would read as a -1 decision
if t_first + (cycles + 0.25) * period gt reached
  echo "counted window ends after the run"
  quit 1
end

* each counted cycle: y2 as the comparator sees it, y1 at the end of phi2, and
* the decision on BS, also written to cycles.txt for plots and the model
let y1 = v(xmod.y1p) - v(xmod.y1n)
let y2 = v(xmod.y2p) - v(xmod.y2n)
echo "cycle y2_v y1_v bs" > cycles.txt
let sum = 0
let n = 0
while n < cycles
  let t_decide = t_first + (n + 0.5) * period - 5e-9
  let t_integrated = t_first + (n + 1) * period - 5e-9
  let t_sample = t_first + (n + 1.25) * period
  unlet bit
  unlet y1_n
  unlet y2_n
  meas tran bit find v(bs) at=$&t_sample
  meas tran y2_n find y2 at=$&t_decide
  meas tran y1_n find y1 at=$&t_integrated
  if bit gt vhalf
    let sum = sum + 1
    echo "$&n $&y2_n $&y1_n 1" >> cycles.txt
  else
    let sum = sum - 1
    echo "$&n $&y2_n $&y1_n 0" >> cycles.txt
  end
  let n = n + 1
end
let bitstream_mean = sum / cycles
echo "bitstream_mean = $&bitstream_mean"

meas tran y1p_max max v(xmod.y1p) from=$&t_first to=$&t_end
meas tran y1p_min min v(xmod.y1p) from=$&t_first to=$&t_end
meas tran y1n_max max v(xmod.y1n) from=$&t_first to=$&t_end
meas tran y1n_min min v(xmod.y1n) from=$&t_first to=$&t_end
meas tran y2p_max max v(xmod.y2p) from=$&t_first to=$&t_end
meas tran y2p_min min v(xmod.y2p) from=$&t_first to=$&t_end
meas tran y2n_max max v(xmod.y2n) from=$&t_first to=$&t_end
meas tran y2n_min min v(xmod.y2n) from=$&t_first to=$&t_end
let top = max(max(y1p_max, y1n_max), max(y2p_max, y2n_max))
let bottom = min(min(y1p_min, y1n_min), min(y2p_min, y2n_min))
let rail_margin_v = min(vsupply - top, bottom)
echo "rail_margin_v = $&rail_margin_v"

meas tran idd_avg avg i(vdd) from=$&t_first to=$&t_end
let supply_uw = -idd_avg * vsupply * 1e6
echo "supply_uw = $&supply_uw"

let both = (v(xmod.s1p) gt vhalf) and (v(xmod.s1n) gt vhalf)
meas tran overlap integ both from=$&t_first to=$&t_end
let dac_overlap_ns = overlap * 1e9
echo "dac_overlap_ns = $&dac_overlap_ns"
.endc
.end

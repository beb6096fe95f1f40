* DAC logic supply current in reset and in power-down, with CLK stopped low and high
.param vsupply={vdd}
vdd vdd 0 {vsupply}
vss vss 0 0

* As in the dac_logic bench, the operating point at slow, 0 C needs gmin stepping first.
.option noopiter

* RSTN held low, then PD held high with RSTN high. CLK stops low after two
* pulses (the pulse count is the last argument), or high in the runs that alter it.
vclk clk_src 0 pulse(0 {vsupply} 1.953u 2n 2n 1.951u 3.906u 2)
rclk clk_src clk 50
vrst rstn_src 0 0
rrst rstn_src rstn 50
vpd pd_src 0 0
rpd pd_src pd 50

xclock clk pd p1 p1b p2 p2b p1e p1eb p2e p2eb strobe vdd vss zh_clockgen

* comparator stand-in, deciding +1
bdp dp_src 0 v = v(strobe)
bdn dn_src 0 v = 0
rdp dp_src dp 1k
rdn dn_src dn 1k
xlq q dn qb vdd vss sg13g2_nor2_1
xlqb qb dp q vdd vss sg13g2_nor2_1
.nodeset v(q)=0 v(qb)={vsupply}

* the logic's own supply, through a meter
vmeter vdd vdd_logic 0
xdut clk rstn pd dp dn q qb p1 p2 s1p s1pb s1n s1nb s2p s2pb s2n s2nb rst rstb bs vdd_logic vss zh_dac_logic

* same loads as in the dac_logic bench
vmid mid 0 0.6
xg1 mid mid s1p s1pb vdd vss zh_switch_s
xg2 mid mid s1p s1pb vdd vss zh_switch_s
xg3 mid mid s1n s1nb vdd vss zh_switch_s
xg4 mid mid s1n s1nb vdd vss zh_switch_s
xg5 mid mid s2p s2pb vdd vss zh_switch_s
xg6 mid mid s2p s2pb vdd vss zh_switch_s
xg7 mid mid s2n s2nb vdd vss zh_switch_s
xg8 mid mid s2n s2nb vdd vss zh_switch_s
xg9 mid mid rst rstb vdd vss zh_switch_s
xg10 mid mid rst rstb vdd vss zh_switch_s
xg11 mid mid rst rstb vdd vss zh_switch_s
xg12 mid mid rst rstb vdd vss zh_switch_s
xbs bs_load bs vdd vss sg13g2_inv_1

.control
set num_threads=1
save v(vdd) v(clk) v(rst) i(vmeter)
set usable = 1
let supply_v = @vdd[dc]
set supply = "$&supply_v"
let worst = 0

* each CLK level in turn, in reset and then in power-down, read from 4 to 8 us after CLK stops
foreach case 0 1 2 3
  let high = $case - 2 * floor($case / 2)
  if $case eq 1
    alter @vclk[pulse] = [ $supply 0 1.953u 2n 2n 1.951u 3.906u 2 ]
  end
  if $case eq 2
    alter @vclk[pulse] = [ 0 $supply 1.953u 2n 2n 1.951u 3.906u 2 ]
    alter @vrst[dc] = $supply
    alter @vpd[dc] = $supply
  end
  if $case eq 3
    alter @vclk[pulse] = [ $supply 0 1.953u 2n 2n 1.951u 3.906u 2 ]
  end
  tran 1n 16u 0 20n
  meas tran early avg i(vmeter) from = 12u to = 14u
  meas tran late avg i(vmeter) from = 14u to = 16u
  meas tran clk_min min v(clk) from = 12u to = 16u
  meas tran clk_max max v(clk) from = 12u to = 16u
  meas tran rst_min min v(rst) from = 12u to = 16u

  * A level counts only with CLK held, RST high, some current in the meter and
  * the halves of the window within 10% plus 1 nA of each other.
  let held = (clk_max lt 0.1 * supply_v) * (1 - high) + (clk_min gt 0.9 * supply_v) * high
  let asserted = rst_min gt 0.9 * supply_v
  let metered = abs(late) gt 1p
  let settled = abs(late - early) le (0.1 * abs(late) + 1n)
  let current_ua = late * 1e6
  if $case eq 0
    echo "clk_low_ua = $&current_ua"
  end
  if $case eq 1
    echo "clk_high_ua = $&current_ua"
  end
  if $case eq 2
    echo "pd_clk_low_ua = $&current_ua"
  end
  if $case eq 3
    echo "pd_clk_high_ua = $&current_ua"
  end
  if ($case eq 0) | (current_ua gt worst)
    let worst = current_ua
  end
  let usable = $usable * held * asserted * metered * settled
  set usable = "$&usable"
  echo "CLK held: $&held, RST high: $&asserted, metered: $&metered, settled: $&settled"
  destroy $curplot
end

if $usable eq 1
  echo "current_ua = $&worst"
else
  echo "current_ua = failed"
end
.endc
.end

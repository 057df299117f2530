HARLEV sequencer at transistor level

* Four copies of the synthesised sequencer share one clock and are released
* at four phases: on a rising CLK crossing, 1 ns before it, 1 ns after it and
* between edges. PD is asserted again at 3.6 us on every copy.

* supply
VDDD vddd 0 {vddd}

* clock, 4 MHz, rising crossings at 0.5 ns + k * 250 ns, with its route
VCLK clk_src 0 PULSE(0 {vddd} 0 1n 1n 124n 250n)
RCLK clk_src clk 50
CCLK clk 0 50f

* power-down, falling crossings at 500.5, 499.5, 501.5 and 650.5 ns
VPDE pde_src 0 PWL(0 {vddd} 500n {vddd} 501n 0 3600n 0 3601n {vddd})
VPDB pdb_src 0 PWL(0 {vddd} 499n {vddd} 500n 0 3600n 0 3601n {vddd})
VPDA pda_src 0 PWL(0 {vddd} 501n {vddd} 502n 0 3600n 0 3601n {vddd})
VPDM pdm_src 0 PWL(0 {vddd} 650n {vddd} 651n 0 3600n 0 3601n {vddd})
RPDE pde_src pd_edge 50
RPDB pdb_src pd_before 50
RPDA pda_src pd_after 50
RPDM pdm_src pd_mid 50

* sequencers, each output loaded by detector switch gates and wire
XSEQE clk pd_edge rst0_edge rst1_edge ready_edge vddd 0 harlev_seq
XSEQB clk pd_before rst0_before rst1_before ready_before vddd 0 harlev_seq
XSEQA clk pd_after rst0_after rst1_after ready_after vddd 0 harlev_seq
XSEQM clk pd_mid rst0_mid rst1_mid ready_mid vddd 0 harlev_seq
CR0E rst0_edge 0 20f
CR1E rst1_edge 0 20f
CRYE ready_edge 0 20f
CR0B rst0_before 0 20f
CR1B rst1_before 0 20f
CRYB ready_before 0 20f
CR0A rst0_after 0 20f
CR1A rst1_after 0 20f
CRYA ready_after 0 20f
CR0M rst0_mid 0 20f
CR1M rst1_mid 0 20f
CRYM ready_mid 0 20f

.save v(vddd) v(clk)
+ v(pd_edge) v(rst0_edge) v(rst1_edge) v(ready_edge)
+ v(pd_before) v(rst0_before) v(rst1_before) v(ready_before)
+ v(pd_after) v(rst0_after) v(rst1_after) v(ready_after)
+ v(pd_mid) v(rst0_mid) v(rst1_mid) v(ready_mid)

.tran 1n 3.8u

.control
run
let half = 0.5*v(vddd)[0]

foreach case edge before after mid
  echo "release: $case"

  * find the edges, halfway up the supply
  meas tran t_rel when v(pd_$case)=$&half fall=1
  meas tran t_pd_on when v(pd_$case)=$&half rise=1
  meas tran t_s0 when v(rst0_$case)=$&half fall=1
  meas tran t_s1 when v(rst1_$case)=$&half fall=1
  meas tran t_r1a when v(rst1_$case)=$&half rise=1
  meas tran t_f1a when v(rst1_$case)=$&half fall=2
  meas tran t_r1b when v(rst1_$case)=$&half rise=2
  meas tran t_r0a when v(rst0_$case)=$&half rise=1
  meas tran t_f0a when v(rst0_$case)=$&half fall=2
  meas tran t_rdy when v(ready_$case)=$&half rise=1
  meas tran t_rdy_off when v(ready_$case)=$&half fall=1

  * find the CLK fall that READY follows, falls at 125.5 ns + k * 250 ns
  let fall_count = floor((t_rdy - 125.5e-9)/250e-9) + 1
  meas tran t_clk_fall when v(clk)=$&half fall=$&fall_count

  * levels held in power-down, before the release
  meas tran rst0_pd_min min v(rst0_$case) from=20n to=450n
  meas tran rst1_pd_min min v(rst1_$case) from=20n to=450n
  meas tran ready_pd_max max v(ready_$case) from=20n to=450n

  * report
  let ready_us = (t_rdy - t_rel)*1e6
  let start_us = (t_s0 - t_rel)*1e6
  let start_skew_ns = (t_s1 - t_s0)*1e9
  let rst1_first_us = (t_r1a - t_rel)*1e6
  let rst1_after_start_ns = (t_r1a - t_s0)*1e9
  let rst1_width_ns = (t_f1a - t_r1a)*1e9
  let rst0_first_us = (t_r0a - t_rel)*1e6
  let rst0_width_ns = (t_f0a - t_r0a)*1e9
  let rst_spacing_ns = (t_r0a - t_r1a)*1e9
  let refresh_period_ns = (t_r1b - t_r1a)*1e9
  let ready_delay_ns = (t_rdy - t_clk_fall)*1e9
  let ready_off_ns = (t_rdy_off - t_pd_on)*1e9
  echo "ready_us = $&ready_us"
  echo "start_us = $&start_us"
  echo "start_skew_ns = $&start_skew_ns"
  echo "rst1_first_us = $&rst1_first_us"
  echo "rst1_after_start_ns = $&rst1_after_start_ns"
  echo "rst1_width_ns = $&rst1_width_ns"
  echo "rst0_first_us = $&rst0_first_us"
  echo "rst0_width_ns = $&rst0_width_ns"
  echo "rst_spacing_ns = $&rst_spacing_ns"
  echo "refresh_period_ns = $&refresh_period_ns"
  echo "ready_delay_ns = $&ready_delay_ns"
  echo "ready_off_ns = $&ready_off_ns"
  echo "pd_rst0_min_v = $&rst0_pd_min"
  echo "pd_rst1_min_v = $&rst1_pd_min"
  echo "pd_ready_max_v = $&ready_pd_max"
end
.endc

.end

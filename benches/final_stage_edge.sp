* =============================================================================
* final_stage_edge.sp  output edges of the eight final muxes
* =============================================================================

.include $ROOT/cells/bias.sp

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* ck8_p crosses ck8_n rising at the source at t = tck + n*125 ps, and E and O
* carry runs of three bits, so each output holds six UI between its edges. All
* eight muxes switch together.

.param tck      = 100p
.param tstop    = 2.1n
.csparam tck_time   = {tck}
.csparam stop_time  = {tstop}

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* The die supply sits 0.17 V under the corner's VCC, the drop that the rest of
* the lane draws through the package at -40 C.

.param die_drop = 0.17
.param vdie     = {vcc - die_drop}

VCC   vcc  0  {vdie}
VSS   vss  0  0
VCL   vcl  0  {vdie-0.3}

IREF  vcc  iref  100u
RREF  vcc  iref  1Meg
XBIAS iref bias bias_ready vcc vss vss bias

.nodeset v(bias)=0.92 v(iref)=0.92

* -----------------------------------------------------------------------------
* ck8 through 50 ohm
* -----------------------------------------------------------------------------

VCKP  ck8_p_src  0  PULSE({vcc-1.25} {vcc-0.95} {tck-12.5p} 25p 25p 37.5p 125p)
VCKN  ck8_n_src  0  PULSE({vcc-0.95} {vcc-1.25} {tck-12.5p} 25p 25p 37.5p 125p)
RCKP  ck8_p_src  ck8_p  50
RCKN  ck8_n_src  ck8_n  50

* -----------------------------------------------------------------------------
* Tap latch outputs
* -----------------------------------------------------------------------------
* 340 ohm is the output resistance of the tap latch that feeds each input.

.subckt tap_latch_pair e_p e_n o_p o_n vdie=2.33
VEP   e_p_src  0  PWL(0 {vdie} 412.5p {vdie} 432.5p {vdie-0.3} 787.5p {vdie-0.3} 807.5p {vdie} 1163p {vdie} 1183p {vdie-0.3} 1538p {vdie-0.3} 1558p {vdie} 1913p {vdie} 1933p {vdie-0.3})
VEN   e_n_src  0  PWL(0 {vdie-0.3} 412.5p {vdie-0.3} 432.5p {vdie} 787.5p {vdie} 807.5p {vdie-0.3} 1163p {vdie-0.3} 1183p {vdie} 1538p {vdie} 1558p {vdie-0.3} 1913p {vdie-0.3} 1933p {vdie})
VOP   o_p_src  0  PWL(0 {vdie} 475p {vdie} 495p {vdie-0.3} 850p {vdie-0.3} 870p {vdie} 1225p {vdie} 1245p {vdie-0.3} 1600p {vdie-0.3} 1620p {vdie} 1975p {vdie} 1995p {vdie-0.3})
VON   o_n_src  0  PWL(0 {vdie-0.3} 475p {vdie-0.3} 495p {vdie} 850p {vdie} 870p {vdie-0.3} 1225p {vdie-0.3} 1245p {vdie} 1600p {vdie} 1620p {vdie-0.3} 1975p {vdie-0.3} 1995p {vdie})
REP   e_p_src  e_p  340
REN   e_n_src  e_n  340
ROP   o_p_src  o_p  340
RON   o_n_src  o_n  340
.ends tap_latch_pair

XLPREMSB   in_premsb_ep in_premsb_en in_premsb_op in_premsb_on tap_latch_pair vdie={vdie}
XLMAINMSB  in_mainmsb_ep in_mainmsb_en in_mainmsb_op in_mainmsb_on tap_latch_pair vdie={vdie}
XLPOSTMSB  in_postmsb_ep in_postmsb_en in_postmsb_op in_postmsb_on tap_latch_pair vdie={vdie}
XLPOST2MSB in_post2msb_ep in_post2msb_en in_post2msb_op in_post2msb_on tap_latch_pair vdie={vdie}
XLPRELSB   in_prelsb_ep in_prelsb_en in_prelsb_op in_prelsb_on tap_latch_pair vdie={vdie}
XLMAINLSB  in_mainlsb_ep in_mainlsb_en in_mainlsb_op in_mainlsb_on tap_latch_pair vdie={vdie}
XLPOSTLSB  in_postlsb_ep in_postlsb_en in_postlsb_op in_postlsb_on tap_latch_pair vdie={vdie}
XLPOST2LSB in_post2lsb_ep in_post2lsb_en in_post2lsb_op in_post2lsb_on tap_latch_pair vdie={vdie}

* -----------------------------------------------------------------------------
* Final stage
* -----------------------------------------------------------------------------
* Every tap is on. Each enable is held high as a static_ls output holds it,
* through its weak pull-up.

VMETER vcc  vcc_block  0
RONPRE   vcc  on_pre    50k
RONMAIN  vcc  on_main   50k
RONPOST  vcc  on_post   50k
RONPOST2 vcc  on_post2  50k

XFS
+ in_premsb_ep in_premsb_en in_premsb_op in_premsb_on in_mainmsb_ep in_mainmsb_en in_mainmsb_op in_mainmsb_on
+ in_postmsb_ep in_postmsb_en in_postmsb_op in_postmsb_on in_post2msb_ep in_post2msb_en in_post2msb_op in_post2msb_on
+ in_prelsb_ep in_prelsb_en in_prelsb_op in_prelsb_on in_mainlsb_ep in_mainlsb_en in_mainlsb_op in_mainlsb_on
+ in_postlsb_ep in_postlsb_en in_postlsb_op in_postlsb_on in_post2lsb_ep in_post2lsb_en in_post2lsb_op in_post2lsb_on
+ ck8_p ck8_n q_premsb_p q_premsb_n q_mainmsb_p q_mainmsb_n q_postmsb_p q_postmsb_n q_post2msb_p q_post2msb_n
+ q_prelsb_p q_prelsb_n q_mainlsb_p q_mainlsb_n q_postlsb_p q_postlsb_n q_post2lsb_p q_post2lsb_n
+ on_pre on_main on_post on_post2 vcc_block vss bias vss final_stage

* -----------------------------------------------------------------------------
* Predriver load
* -----------------------------------------------------------------------------
* Each output side carries 32 predriver bases, sixteen running and sixteen
* idle, and the bus beyond the block's pins. The running pairs are separate
* instances, because m scales the kit HBT's current but not its thermal
* resistance.

.subckt predriver_pair a b vcl vss bias
XQA   vcl  a  tail  vss  npn13G2 Nx=1                         ; predriver input device
XQB   vcl  b  tail  vss  npn13G2 Nx=1                         ; predriver input device
XM1   tail bias vss vss  sg13_hv_nmos w=80u l=0.5u ng=8       ; 0.8 mA predriver tail
.ends predriver_pair

.subckt predriver_pair_off a b vcl vss
XQA   vcl  a  tail  vss  npn13G2 Nx=1                         ; predriver input device
XQB   vcl  b  tail  vss  npn13G2 Nx=1                         ; predriver input device
XM1   tail vss  vss vss  sg13_hv_nmos w=80u l=0.5u ng=8       ; tail held off
.ends predriver_pair_off

.subckt predriver_load q_p q_n vcl vss bias
XON1  q_p q_n vcl vss bias predriver_pair
XON2  q_p q_n vcl vss bias predriver_pair
XON3  q_p q_n vcl vss bias predriver_pair
XON4  q_p q_n vcl vss bias predriver_pair
XON5  q_p q_n vcl vss bias predriver_pair
XON6  q_p q_n vcl vss bias predriver_pair
XON7  q_p q_n vcl vss bias predriver_pair
XON8  q_p q_n vcl vss bias predriver_pair
XON9  q_p q_n vcl vss bias predriver_pair
XON10 q_p q_n vcl vss bias predriver_pair
XON11 q_p q_n vcl vss bias predriver_pair
XON12 q_p q_n vcl vss bias predriver_pair
XON13 q_p q_n vcl vss bias predriver_pair
XON14 q_p q_n vcl vss bias predriver_pair
XON15 q_p q_n vcl vss bias predriver_pair
XON16 q_p q_n vcl vss bias predriver_pair
XOFF  q_p q_n vcl vss      predriver_pair_off m=16
CWQP  q_p vss 250f   ; predriver bus, as the lane's wire load estimate
CWQN  q_n vss 250f   ; predriver bus, as the lane's wire load estimate
.ends predriver_load

XPPREMSB   q_premsb_p q_premsb_n vcl vss bias predriver_load
XPMAINMSB  q_mainmsb_p q_mainmsb_n vcl vss bias predriver_load
XPPOSTMSB  q_postmsb_p q_postmsb_n vcl vss bias predriver_load
XPPOST2MSB q_post2msb_p q_post2msb_n vcl vss bias predriver_load
XPPRELSB   q_prelsb_p q_prelsb_n vcl vss bias predriver_load
XPMAINLSB  q_mainlsb_p q_mainlsb_n vcl vss bias predriver_load
XPPOSTLSB  q_postlsb_p q_postlsb_n vcl vss bias predriver_load
XPPOST2LSB q_post2lsb_p q_post2lsb_n vcl vss bias predriver_load

.tran 0.5p {tstop} 0 1p

.control
set noaskquit
unset measure_failed
run
if vecmax(time) < stop_time*0.999
  echo transient did not finish
  set measure_failed
end
let period = 125e-12
let stress_from = tck_time + 2*period

* -----------------------------------------------------------------------------
* Edges
* -----------------------------------------------------------------------------
* The output rises at ck8 edges 6 and 12 and falls at 9 and 15, with three
* clock periods of settled level on each side.

let rise_worst = -1
let fall_worst = -1
let swing_least = 1e9
let cross_first = 1e9
let cross_last = -1e9
let high_from = tck_time + 7.5*period
let high_to   = tck_time + 8.5*period
let low_from  = tck_time + 10.5*period
let low_to    = tck_time + 11.5*period
foreach mux premsb mainmsb postmsb post2msb prelsb mainlsb postlsb post2lsb
  set edge_plus  = q_{$mux}_p
  set edge_minus = q_{$mux}_n
  let edge_high = 1e9
  let edge_low  = 1e9
  let output_wave = v($edge_plus) - v($edge_minus)
  meas tran edge_high avg output_wave from=$&high_from to=$&high_to
  meas tran edge_low  avg output_wave from=$&low_from to=$&low_to
  if edge_high > 1e8 or edge_low > 1e8
    echo settled levels of $mux not measured
    set measure_failed
  end
  let edge_start  = (vector(4)*3 + 6)*period + tck_time - 20e-12
  let edge_rising = vector(4)*0
  let edge_rising[0] = 1
  let edge_rising[2] = 1
  let edge_rise_max = -1
  let edge_fall_max = -1
  source $ROOT/benches/final_stage_edges.sp
  remcirc
  if edge_rise_max < 0 or edge_fall_max < 0
    echo edges of $mux not measured
    set measure_failed
  end

* middle crossing of the first rising edge, for the spread between muxes
  let cross_level = (edge_high + edge_low)/2
  let cross_from = edge_start[0]
  let mux_cross = 1e9
  meas tran mux_cross when output_wave=$&cross_level rise=1 td=$&cross_from
  if mux_cross > 1e8
    echo crossing of $mux not measured
    set measure_failed
  end
  if mux_cross < cross_first
    let cross_first = mux_cross
  end
  if mux_cross > cross_last
    let cross_last = mux_cross
  end
  let mux_rise_ps = edge_rise_max*1e12
  let mux_fall_ps = edge_fall_max*1e12
  let mux_swing = edge_high - edge_low
  let mux_cross_ps = mux_cross*1e12
  echo $mux: rise $&mux_rise_ps ps, fall $&mux_fall_ps ps, settled swing $&mux_swing V, crossing $&mux_cross_ps ps
  if edge_rise_max > rise_worst
    let rise_worst = edge_rise_max
  end
  if edge_fall_max > fall_worst
    let fall_worst = edge_fall_max
  end
  if mux_swing < swing_least
    let swing_least = mux_swing
  end
end
let rise_ps = rise_worst*1e12
let fall_ps = fall_worst*1e12
let edge_ps = rise_ps
if fall_ps > rise_ps
  let edge_ps = fall_ps
end
echo output_rise_20_80_ps = $&rise_ps
echo output_fall_20_80_ps = $&fall_ps
echo output_edge_20_80_ps = $&edge_ps
echo output_swing_least_v = $&swing_least
let spread_ps = (cross_last - cross_first)*1e12
echo output_crossing_spread_ps = $&spread_ps

* block current over the same whole periods
let block_current = 1e9
meas tran block_current avg i(VMETER) from=$&stress_from to=$&stop_time
if block_current > 1e8
  echo block current not measured
  set measure_failed
end
let block_ma = block_current*1e3
echo block_vcc_current_ma = $&block_ma

* -----------------------------------------------------------------------------
* Device stress
* -----------------------------------------------------------------------------
* Every npn13G2 of the block, whole run after the first two periods.

set device_collector = ( xfs.c8f_n xfs.c8f_p xfs.base xfs.gate_n xfs.drain )
set device_base      = ( ck8_p ck8_n xfs.base xfs.gate_n xfs.gate_n )
set device_emitter   = ( xfs.tail xfs.tail vss xfs.base xfs.vbe )
set device_collector = ( $device_collector xfs.xfinalpremsb.e_buf_n xfs.xfinalpremsb.e_buf_p xfs.xfinalpremsb.o_buf_n xfs.xfinalpremsb.o_buf_p )
set device_base      = ( $device_base in_premsb_ep in_premsb_en in_premsb_op in_premsb_on )
set device_emitter   = ( $device_emitter xfs.xfinalpremsb.e_tail xfs.xfinalpremsb.e_tail xfs.xfinalpremsb.o_tail xfs.xfinalpremsb.o_tail )
set device_collector = ( $device_collector q_premsb_n q_premsb_p q_premsb_n q_premsb_p xfs.xfinalpremsb.sel_e xfs.xfinalpremsb.sel_o )
set device_base      = ( $device_base xfs.xfinalpremsb.e_buf_p xfs.xfinalpremsb.e_buf_n xfs.xfinalpremsb.o_buf_p xfs.xfinalpremsb.o_buf_n xfs.c8f_p xfs.c8f_n )
set device_emitter   = ( $device_emitter xfs.xfinalpremsb.sel_e xfs.xfinalpremsb.sel_e xfs.xfinalpremsb.sel_o xfs.xfinalpremsb.sel_o xfs.xfinalpremsb.sel_tail xfs.xfinalpremsb.sel_tail )
set device_collector = ( $device_collector xfs.xfinalmainmsb.e_buf_n xfs.xfinalmainmsb.e_buf_p xfs.xfinalmainmsb.o_buf_n xfs.xfinalmainmsb.o_buf_p )
set device_base      = ( $device_base in_mainmsb_ep in_mainmsb_en in_mainmsb_op in_mainmsb_on )
set device_emitter   = ( $device_emitter xfs.xfinalmainmsb.e_tail xfs.xfinalmainmsb.e_tail xfs.xfinalmainmsb.o_tail xfs.xfinalmainmsb.o_tail )
set device_collector = ( $device_collector q_mainmsb_n q_mainmsb_p q_mainmsb_n q_mainmsb_p xfs.xfinalmainmsb.sel_e xfs.xfinalmainmsb.sel_o )
set device_base      = ( $device_base xfs.xfinalmainmsb.e_buf_p xfs.xfinalmainmsb.e_buf_n xfs.xfinalmainmsb.o_buf_p xfs.xfinalmainmsb.o_buf_n xfs.c8f_p xfs.c8f_n )
set device_emitter   = ( $device_emitter xfs.xfinalmainmsb.sel_e xfs.xfinalmainmsb.sel_e xfs.xfinalmainmsb.sel_o xfs.xfinalmainmsb.sel_o xfs.xfinalmainmsb.sel_tail xfs.xfinalmainmsb.sel_tail )
set device_collector = ( $device_collector xfs.xfinalpostmsb.e_buf_n xfs.xfinalpostmsb.e_buf_p xfs.xfinalpostmsb.o_buf_n xfs.xfinalpostmsb.o_buf_p )
set device_base      = ( $device_base in_postmsb_ep in_postmsb_en in_postmsb_op in_postmsb_on )
set device_emitter   = ( $device_emitter xfs.xfinalpostmsb.e_tail xfs.xfinalpostmsb.e_tail xfs.xfinalpostmsb.o_tail xfs.xfinalpostmsb.o_tail )
set device_collector = ( $device_collector q_postmsb_n q_postmsb_p q_postmsb_n q_postmsb_p xfs.xfinalpostmsb.sel_e xfs.xfinalpostmsb.sel_o )
set device_base      = ( $device_base xfs.xfinalpostmsb.e_buf_p xfs.xfinalpostmsb.e_buf_n xfs.xfinalpostmsb.o_buf_p xfs.xfinalpostmsb.o_buf_n xfs.c8f_p xfs.c8f_n )
set device_emitter   = ( $device_emitter xfs.xfinalpostmsb.sel_e xfs.xfinalpostmsb.sel_e xfs.xfinalpostmsb.sel_o xfs.xfinalpostmsb.sel_o xfs.xfinalpostmsb.sel_tail xfs.xfinalpostmsb.sel_tail )
set device_collector = ( $device_collector xfs.xfinalpost2msb.e_buf_n xfs.xfinalpost2msb.e_buf_p xfs.xfinalpost2msb.o_buf_n xfs.xfinalpost2msb.o_buf_p )
set device_base      = ( $device_base in_post2msb_ep in_post2msb_en in_post2msb_op in_post2msb_on )
set device_emitter   = ( $device_emitter xfs.xfinalpost2msb.e_tail xfs.xfinalpost2msb.e_tail xfs.xfinalpost2msb.o_tail xfs.xfinalpost2msb.o_tail )
set device_collector = ( $device_collector q_post2msb_n q_post2msb_p q_post2msb_n q_post2msb_p xfs.xfinalpost2msb.sel_e xfs.xfinalpost2msb.sel_o )
set device_base      = ( $device_base xfs.xfinalpost2msb.e_buf_p xfs.xfinalpost2msb.e_buf_n xfs.xfinalpost2msb.o_buf_p xfs.xfinalpost2msb.o_buf_n xfs.c8f_p xfs.c8f_n )
set device_emitter   = ( $device_emitter xfs.xfinalpost2msb.sel_e xfs.xfinalpost2msb.sel_e xfs.xfinalpost2msb.sel_o xfs.xfinalpost2msb.sel_o xfs.xfinalpost2msb.sel_tail xfs.xfinalpost2msb.sel_tail )
set device_collector = ( $device_collector xfs.xfinalprelsb.e_buf_n xfs.xfinalprelsb.e_buf_p xfs.xfinalprelsb.o_buf_n xfs.xfinalprelsb.o_buf_p )
set device_base      = ( $device_base in_prelsb_ep in_prelsb_en in_prelsb_op in_prelsb_on )
set device_emitter   = ( $device_emitter xfs.xfinalprelsb.e_tail xfs.xfinalprelsb.e_tail xfs.xfinalprelsb.o_tail xfs.xfinalprelsb.o_tail )
set device_collector = ( $device_collector q_prelsb_n q_prelsb_p q_prelsb_n q_prelsb_p xfs.xfinalprelsb.sel_e xfs.xfinalprelsb.sel_o )
set device_base      = ( $device_base xfs.xfinalprelsb.e_buf_p xfs.xfinalprelsb.e_buf_n xfs.xfinalprelsb.o_buf_p xfs.xfinalprelsb.o_buf_n xfs.c8f_p xfs.c8f_n )
set device_emitter   = ( $device_emitter xfs.xfinalprelsb.sel_e xfs.xfinalprelsb.sel_e xfs.xfinalprelsb.sel_o xfs.xfinalprelsb.sel_o xfs.xfinalprelsb.sel_tail xfs.xfinalprelsb.sel_tail )
set device_collector = ( $device_collector xfs.xfinalmainlsb.e_buf_n xfs.xfinalmainlsb.e_buf_p xfs.xfinalmainlsb.o_buf_n xfs.xfinalmainlsb.o_buf_p )
set device_base      = ( $device_base in_mainlsb_ep in_mainlsb_en in_mainlsb_op in_mainlsb_on )
set device_emitter   = ( $device_emitter xfs.xfinalmainlsb.e_tail xfs.xfinalmainlsb.e_tail xfs.xfinalmainlsb.o_tail xfs.xfinalmainlsb.o_tail )
set device_collector = ( $device_collector q_mainlsb_n q_mainlsb_p q_mainlsb_n q_mainlsb_p xfs.xfinalmainlsb.sel_e xfs.xfinalmainlsb.sel_o )
set device_base      = ( $device_base xfs.xfinalmainlsb.e_buf_p xfs.xfinalmainlsb.e_buf_n xfs.xfinalmainlsb.o_buf_p xfs.xfinalmainlsb.o_buf_n xfs.c8f_p xfs.c8f_n )
set device_emitter   = ( $device_emitter xfs.xfinalmainlsb.sel_e xfs.xfinalmainlsb.sel_e xfs.xfinalmainlsb.sel_o xfs.xfinalmainlsb.sel_o xfs.xfinalmainlsb.sel_tail xfs.xfinalmainlsb.sel_tail )
set device_collector = ( $device_collector xfs.xfinalpostlsb.e_buf_n xfs.xfinalpostlsb.e_buf_p xfs.xfinalpostlsb.o_buf_n xfs.xfinalpostlsb.o_buf_p )
set device_base      = ( $device_base in_postlsb_ep in_postlsb_en in_postlsb_op in_postlsb_on )
set device_emitter   = ( $device_emitter xfs.xfinalpostlsb.e_tail xfs.xfinalpostlsb.e_tail xfs.xfinalpostlsb.o_tail xfs.xfinalpostlsb.o_tail )
set device_collector = ( $device_collector q_postlsb_n q_postlsb_p q_postlsb_n q_postlsb_p xfs.xfinalpostlsb.sel_e xfs.xfinalpostlsb.sel_o )
set device_base      = ( $device_base xfs.xfinalpostlsb.e_buf_p xfs.xfinalpostlsb.e_buf_n xfs.xfinalpostlsb.o_buf_p xfs.xfinalpostlsb.o_buf_n xfs.c8f_p xfs.c8f_n )
set device_emitter   = ( $device_emitter xfs.xfinalpostlsb.sel_e xfs.xfinalpostlsb.sel_e xfs.xfinalpostlsb.sel_o xfs.xfinalpostlsb.sel_o xfs.xfinalpostlsb.sel_tail xfs.xfinalpostlsb.sel_tail )
set device_collector = ( $device_collector xfs.xfinalpost2lsb.e_buf_n xfs.xfinalpost2lsb.e_buf_p xfs.xfinalpost2lsb.o_buf_n xfs.xfinalpost2lsb.o_buf_p )
set device_base      = ( $device_base in_post2lsb_ep in_post2lsb_en in_post2lsb_op in_post2lsb_on )
set device_emitter   = ( $device_emitter xfs.xfinalpost2lsb.e_tail xfs.xfinalpost2lsb.e_tail xfs.xfinalpost2lsb.o_tail xfs.xfinalpost2lsb.o_tail )
set device_collector = ( $device_collector q_post2lsb_n q_post2lsb_p q_post2lsb_n q_post2lsb_p xfs.xfinalpost2lsb.sel_e xfs.xfinalpost2lsb.sel_o )
set device_base      = ( $device_base xfs.xfinalpost2lsb.e_buf_p xfs.xfinalpost2lsb.e_buf_n xfs.xfinalpost2lsb.o_buf_p xfs.xfinalpost2lsb.o_buf_n xfs.c8f_p xfs.c8f_n )
set device_emitter   = ( $device_emitter xfs.xfinalpost2lsb.sel_e xfs.xfinalpost2lsb.sel_e xfs.xfinalpost2lsb.sel_o xfs.xfinalpost2lsb.sel_o xfs.xfinalpost2lsb.sel_tail xfs.xfinalpost2lsb.sel_tail )
source $ROOT/benches/final_stage_stress.sp
remcirc
echo npn13G2 devices checked: $&device_total
echo vbc_max_v = $&vbc_max_v
echo vce_min_v = $&vce_min_v
echo vce_max_v = $&vce_max_v
echo worst Vbc at c b e $vbc_max_device
echo lowest Vce at c b e $vce_min_device
echo highest Vce at c b e $vce_max_device

if $?measure_failed
  echo RESULT fail, a measurement did not run
  quit 1
end
echo RESULT pass
quit 0
.endc

.end

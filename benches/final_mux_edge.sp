* =============================================================================
* final_mux_edge.sp  final-mux output edge into its predriver load
* =============================================================================

.include corner.spice
.include ../cells/bias.sp
.include ../cells/ckbuf.sp
.include ../cells/final_stage.sp

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* ck8_p crosses ck8_n rising at the source at t = tck + n*125 ps. E and O carry
* runs of three bits, so the output holds six UI between its edges, and each
* changes while its own pair is not selected.

.param tck      = 100p
.param tstop    = 2.1n
.csparam tck_time   = {tck}
.csparam stop_time  = {tstop}

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* The die supply sits 0.17 V under the corner's VCC, as in ecl_back.sp.

.param die_drop = 0.17
.param vdie     = {vcc - die_drop}

VCC   vcc  0  {vdie}
VSS   vss  0  0
VCL   vcl  0  {vdie-0.3}

IREF  vcc  iref  100u
RREF  vcc  iref  1Meg
XBIAS iref bias bias_ready vcc vss vss bias

.nodeset v(bias)=0.92 v(iref)=0.92
.nodeset v(ckf_p)={vdie-0.95} v(ckf_n)={vdie-0.65}
.nodeset v(xckfm.base)=0.85 v(xckfm.gate_n)=1.7 v(xckfm.vbe)=0.85 v(xckfm.tail_g)=0.95
.nodeset v(xckfm.drain)={vdie-0.5} v(xckfm.gate_p)={vdie-0.8}

* -----------------------------------------------------------------------------
* ck8 and its final-mux buffer
* -----------------------------------------------------------------------------
* The buffer carries the clock pairs of all six final muxes, five of them as
* stand-ins.

VCKP  ck8_p_src  0  PULSE({vcc-1.25} {vcc-0.95} {tck-12.5p} 25p 25p 37.5p 125p)
VCKN  ck8_n_src  0  PULSE({vcc-0.95} {vcc-1.25} {tck-12.5p} 25p 25p 37.5p 125p)
RCKP  ck8_p_src  ck8_p  50
RCKN  ck8_n_src  ck8_n  50

XCKFM  ck8_p ck8_n ckf_p ckf_n vcc vss bias ckbuf units=10 shift=0.72 swing=0.24
CWCKFP ckf_p  vss  30f   ; wire load estimate
CWCKFN ckf_n  vss  30f   ; wire load estimate

.subckt clock_pair_load ck_p ck_n collector vss bias
XQ1   collector ck_p tail vss npn13G2 Nx=10                   ; final-mux clock pair
XQ2   collector ck_n tail vss npn13G2 Nx=10                   ; final-mux clock pair
XM1   tail bias vss vss sg13_hv_nmos w=1200u l=0.5u ng=120    ; 12 mA selector tail
.ends clock_pair_load

* stand-in collectors one Vbe under VCC, as the selector's emitter nodes sit
VSEL  sel_stand  0  {vdie-0.9}
XCKL1 ckf_p ckf_n sel_stand vss bias clock_pair_load
XCKL2 ckf_p ckf_n sel_stand vss bias clock_pair_load
XCKL3 ckf_p ckf_n sel_stand vss bias clock_pair_load
XCKL4 ckf_p ckf_n sel_stand vss bias clock_pair_load
XCKL5 ckf_p ckf_n sel_stand vss bias clock_pair_load

* -----------------------------------------------------------------------------
* E and O sources
* -----------------------------------------------------------------------------
* 340 ohm is the output resistance of the tap latch that feeds each input.

VEP   e_p_src  0  PWL(0 {vdie} 412.5p {vdie} 432.5p {vdie-0.3} 787.5p {vdie-0.3} 807.5p {vdie} 1163p {vdie} 1183p {vdie-0.3} 1538p {vdie-0.3} 1558p {vdie} 1913p {vdie} 1933p {vdie-0.3})
VEN   e_n_src  0  PWL(0 {vdie-0.3} 412.5p {vdie-0.3} 432.5p {vdie} 787.5p {vdie} 807.5p {vdie-0.3} 1163p {vdie-0.3} 1183p {vdie} 1538p {vdie} 1558p {vdie-0.3} 1913p {vdie-0.3} 1933p {vdie})
VOP   o_p_src  0  PWL(0 {vdie} 475p {vdie} 495p {vdie-0.3} 850p {vdie-0.3} 870p {vdie} 1225p {vdie} 1245p {vdie-0.3} 1600p {vdie-0.3} 1620p {vdie} 1975p {vdie} 1995p {vdie-0.3})
VON   o_n_src  0  PWL(0 {vdie-0.3} 475p {vdie-0.3} 495p {vdie} 850p {vdie} 870p {vdie-0.3} 1225p {vdie-0.3} 1245p {vdie} 1600p {vdie} 1620p {vdie-0.3} 1975p {vdie-0.3} 1995p {vdie})

REP   e_p_src  e_p  340
REN   e_n_src  e_n  340
ROP   o_p_src  o_p  340
RON   o_n_src  o_n  340

* -----------------------------------------------------------------------------
* Final mux and its load
* -----------------------------------------------------------------------------
* Each output side carries 32 predriver bases, sixteen running and sixteen
* idle, and the bus. The running pairs are separate instances, as in
* ecl_back.sp, because m scales the kit HBT's current but not its thermal
* resistance.

XFM   e_p e_n o_p o_n ckf_p ckf_n q_p q_n vcc vss bias final_mux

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
CWQP  q_p vss 250f   ; wire load estimate
CWQN  q_n vss 250f   ; wire load estimate

.tran 0.5p {tstop} 0 1p

.control
set noaskquit
unset measure_failed
unset design_failed
save all @n.xfm.xm1.nsg13_hv_nmos[vsat] @n.xfm.xme.nsg13_hv_nmos[vsat] @n.xfm.xmo.nsg13_hv_nmos[vsat] @n.xckfm.xm1.nsg13_hv_nmos[vsat]
run
if vecmax(time) < stop_time*0.999
  echo transient did not finish
  set measure_failed
end

* -----------------------------------------------------------------------------
* Edges
* -----------------------------------------------------------------------------
* The output rises at ck8 edges 6 and 12 and falls at 9 and 15, with three
* clock periods of settled level on each side.

let period = 125e-12
set edge_plus  = q_p
set edge_minus = q_n
let edge_high = 1e9
let edge_low  = 1e9
let output_wave = v(q_p) - v(q_n)
let high_from = tck_time + 7.5*period
let high_to   = tck_time + 8.5*period
let low_from  = tck_time + 10.5*period
let low_to    = tck_time + 11.5*period
meas tran edge_high avg output_wave from=$&high_from to=$&high_to
meas tran edge_low  avg output_wave from=$&low_from to=$&low_to
if edge_high > 1e8 or edge_low > 1e8
  echo settled levels not measured
  set measure_failed
end
let edge_start  = (vector(4)*3 + 6)*period + tck_time - 20e-12
let edge_rising = vector(4)*0
let edge_rising[0] = 1
let edge_rising[2] = 1
source ecl_back_edges.sp
remcirc
let rise_ps = edge_rise_max*1e12
let fall_ps = edge_fall_max*1e12
let swing_diff = edge_high - edge_low
echo settled differential swing $&swing_diff V
echo output_rise_20_80_ps = $&rise_ps
echo output_fall_20_80_ps = $&fall_ps
if rise_ps > 20 or fall_ps > 20
  echo output edge over 20 ps
  set design_failed
end

* -----------------------------------------------------------------------------
* Device stress
* -----------------------------------------------------------------------------
* The final mux and its clock buffer, whole run after the first two periods.
* The stand-ins are load, not design.

set device_collector = ( ckf_n ckf_p xckfm.base xckfm.gate_n xckfm.drain )
set device_base      = ( ck8_p ck8_n xckfm.base xckfm.gate_n xckfm.gate_n )
set device_emitter   = ( xckfm.tail xckfm.tail vss xckfm.base xckfm.vbe )
set device_collector = ( $device_collector xfm.e_buf_n xfm.e_buf_p xfm.o_buf_n xfm.o_buf_p )
set device_base      = ( $device_base e_p e_n o_p o_n )
set device_emitter   = ( $device_emitter xfm.e_tail xfm.e_tail xfm.o_tail xfm.o_tail )
set device_collector = ( $device_collector q_n q_p q_n q_p xfm.sel_e xfm.sel_o )
set device_base      = ( $device_base xfm.e_buf_p xfm.e_buf_n xfm.o_buf_p xfm.o_buf_n ckf_p ckf_n )
set device_emitter   = ( $device_emitter xfm.sel_e xfm.sel_e xfm.sel_o xfm.sel_o xfm.sel_tail xfm.sel_tail )

let stress_from = tck_time + 2*period
source ecl_back_stress.sp
remcirc
echo npn13G2 devices checked: $&device_total
echo vbc_max_v = $&vbc_max_v
echo vce_min_v = $&vce_min_v
echo vce_max_v = $&vce_max_v
echo worst Vbc at c b e $vbc_max_device
echo lowest Vce at c b e $vce_min_device
echo highest Vce at c b e $vce_max_device
if vbc_max_v > 0.4 or vce_max_v > 1.4
  echo npn13G2 over Vbc 0.4 V or Vce 1.4 V
  set design_failed
end

* -----------------------------------------------------------------------------
* Tail margin
* -----------------------------------------------------------------------------

let tail_margin_min = 1e9
set tail_margin_device = none
let tail_window = time gt stress_from
foreach tail xckfm.xm1 xfm.xm1 xfm.xme xfm.xmo
  let tail_vsat = 1e9
  let tail_vsat = @n.{$tail}.nsg13_hv_nmos[vsat]
  if length(tail_vsat) < 2
    echo tail margin: cannot read $tail
    set measure_failed
  else
    let tail_low = vecmin(tail_vsat*tail_window + 10*(1 - tail_window))
    if tail_low < tail_margin_min
      let tail_margin_min = tail_low
      set tail_margin_device = $tail
    end
  end
end
echo tail_margin_min_v = $&tail_margin_min
echo smallest tail margin at $tail_margin_device
if tail_margin_min < 0.05
  echo tail margin under 50 mV
  set design_failed
end

* -----------------------------------------------------------------------------
* Result
* -----------------------------------------------------------------------------

if $?measure_failed
  echo RESULT fail, a measurement did not run
  quit 1
end
if $?design_failed
  echo RESULT fail, the design missed a limit
  quit 2
end
echo RESULT pass
quit 0
.endc

.end

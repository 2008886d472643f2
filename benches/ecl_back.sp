* =============================================================================
* ecl_back.sp  tap chains and final muxes at 8 GHz
* =============================================================================

.include corner.spice
.include ../cells/bias.sp
.include ../cells/ecl_latch.sp
.include ../cells/ckbuf.sp
.include ../cells/tap_chain.sp
.include ../cells/final_stage.sp

* -----------------------------------------------------------------------------
* Timing
* -----------------------------------------------------------------------------
* ck8_p crosses ck8_n rising at the source at t = tck + n*125 ps. Data bit k
* of every E and O source is centred on its transition at t = tin + k*125 ps.

.param tck      = 100p
.param tin      = 150p
.param tstop    = 4.6n
.csparam vcc_level  = {vdie}
.csparam tck_time   = {tck}
.csparam tin_time   = {tin}
.csparam stop_time  = {tstop}

* -----------------------------------------------------------------------------
* Supplies and bias
* -----------------------------------------------------------------------------
* The die supply sits 0.17 V under the corner's VCC, the lane's package drop
* at -40 C, while ck8 stays referred to the board VCC as in the lane.

.param die_drop = 0.17
.param vdie     = {vcc - die_drop}

VCC   vcc  0  {vdie}
VSS   vss  0  0
VCL   vcl  0  {vdie-0.3}

IREF  vcc  iref  100u
RREF  vcc  iref  1Meg
XBIAS iref bias bias_ready vcc vss vss bias

* The kit HBT self-heating stops the operating point without these.
.nodeset v(bias)=0.92 v(iref)=0.92
.nodeset v(ckt_p)={vdie-0.95} v(ckt_n)={vdie-0.65} v(ckf_p)={vdie-0.95} v(ckf_n)={vdie-0.65}
.nodeset v(xcktap.base)=0.85 v(xcktap.gate_n)=1.7 v(xcktap.vbe)=0.85 v(xcktap.tail_g)=0.95
.nodeset v(xcktap.drain)={vdie-0.5} v(xcktap.gate_p)={vdie-0.8}
.nodeset v(xckfm.base)=0.85 v(xckfm.gate_n)=1.7 v(xckfm.vbe)=0.85 v(xckfm.tail_g)=0.95
.nodeset v(xckfm.drain)={vdie-0.5} v(xckfm.gate_p)={vdie-0.8}

* Holding latches start in a set state, because the operating point otherwise
* finds them balanced.
.ic v(pre_e_p_msb)={vdie} v(pre_e_n_msb)={vdie-0.3}
.ic v(pre_o_p_msb)={vdie} v(pre_o_n_msb)={vdie-0.3}
.ic v(main_e_p_msb)={vdie} v(main_e_n_msb)={vdie-0.3}
.ic v(main_o_p_msb)={vdie} v(main_o_n_msb)={vdie-0.3}
.ic v(post_e_p_msb)={vdie} v(post_e_n_msb)={vdie-0.3}
.ic v(post_o_p_msb)={vdie} v(post_o_n_msb)={vdie-0.3}
.ic v(xtcmsb.o_capture_p)={vdie} v(xtcmsb.o_capture_n)={vdie-0.3}
.ic v(pre_e_p_lsb)={vdie} v(pre_e_n_lsb)={vdie-0.3}
.ic v(pre_o_p_lsb)={vdie} v(pre_o_n_lsb)={vdie-0.3}
.ic v(main_e_p_lsb)={vdie} v(main_e_n_lsb)={vdie-0.3}
.ic v(main_o_p_lsb)={vdie} v(main_o_n_lsb)={vdie-0.3}
.ic v(post_e_p_lsb)={vdie} v(post_e_n_lsb)={vdie-0.3}
.ic v(post_o_p_lsb)={vdie} v(post_o_n_lsb)={vdie-0.3}
.ic v(xtclsb.o_capture_p)={vdie} v(xtclsb.o_capture_n)={vdie-0.3}

* -----------------------------------------------------------------------------
* ck8 source and clock buffers
* -----------------------------------------------------------------------------
* ck8 arrives at VCC - 1.1 V, 0.6 Vppd, 50 ohm a side.

VCKP  ck8_p_src  0  PULSE({vcc-1.25} {vcc-0.95} {tck-12.5p} 25p 25p 37.5p 125p)
VCKN  ck8_n_src  0  PULSE({vcc-0.95} {vcc-1.25} {tck-12.5p} 25p 25p 37.5p 125p)
RCKP  ck8_p_src  ck8_p  50
RCKN  ck8_n_src  ck8_n  50

XCKTAP  ck8_p ck8_n ckt_p ckt_n vcc vss bias ckbuf units=6  shift=0.65 swing=0.26
XCKFM   ck8_p ck8_n ckf_p ckf_n vcc vss bias ckbuf units=10 shift=0.72 swing=0.24

CWCKTP  ckt_p  vss  30f   ; wire load estimate
CWCKTN  ckt_n  vss  30f   ; wire load estimate
CWCKFP  ckf_p  vss  30f   ; wire load estimate
CWCKFN  ckf_n  vss  30f   ; wire load estimate

* -----------------------------------------------------------------------------
* E and O sources
* -----------------------------------------------------------------------------
* The control section writes each pattern into these sources before the run.

VEPM  e_p_msb_src  0  PWL(0 {vdie} 1n {vdie})
VENM  e_n_msb_src  0  PWL(0 {vdie} 1n {vdie})
VOPM  o_p_msb_src  0  PWL(0 {vdie} 1n {vdie})
VONM  o_n_msb_src  0  PWL(0 {vdie} 1n {vdie})
VEPL  e_p_lsb_src  0  PWL(0 {vdie} 1n {vdie})
VENL  e_n_lsb_src  0  PWL(0 {vdie} 1n {vdie})
VOPL  o_p_lsb_src  0  PWL(0 {vdie} 1n {vdie})
VONL  o_n_lsb_src  0  PWL(0 {vdie} 1n {vdie})

REPM  e_p_msb_src  e_p_msb  500
RENM  e_n_msb_src  e_n_msb  500
ROPM  o_p_msb_src  o_p_msb  500
RONM  o_n_msb_src  o_n_msb  500
REPL  e_p_lsb_src  e_p_lsb  500
RENL  e_n_lsb_src  e_n_lsb  500
ROPL  o_p_lsb_src  o_p_lsb  500
RONL  o_n_lsb_src  o_n_lsb  500

* -----------------------------------------------------------------------------
* Tap chains
* -----------------------------------------------------------------------------

XTCMSB  e_p_msb e_n_msb o_p_msb o_n_msb ckt_p ckt_n
+       pre_e_p_msb pre_e_n_msb pre_o_p_msb pre_o_n_msb
+       main_e_p_msb main_e_n_msb main_o_p_msb main_o_n_msb
+       post_e_p_msb post_e_n_msb post_o_p_msb post_o_n_msb vcc vss bias tap_chain
XTCLSB  e_p_lsb e_n_lsb o_p_lsb o_n_lsb ckt_p ckt_n
+       pre_e_p_lsb pre_e_n_lsb pre_o_p_lsb pre_o_n_lsb
+       main_e_p_lsb main_e_n_lsb main_o_p_lsb main_o_n_lsb
+       post_e_p_lsb post_e_n_lsb post_o_p_lsb post_o_n_lsb vcc vss bias tap_chain

* -----------------------------------------------------------------------------
* Final muxes
* -----------------------------------------------------------------------------

XFMPREMSB   pre_e_p_msb  pre_e_n_msb  pre_o_p_msb  pre_o_n_msb  ckf_p ckf_n q_p_pre_msb  q_n_pre_msb  vcc vss bias final_mux
XFMMAINMSB  main_e_p_msb main_e_n_msb main_o_p_msb main_o_n_msb ckf_p ckf_n q_p_main_msb q_n_main_msb vcc vss bias final_mux
XFMPOSTMSB  post_e_p_msb post_e_n_msb post_o_p_msb post_o_n_msb ckf_p ckf_n q_p_post_msb q_n_post_msb vcc vss bias final_mux
XFMPRELSB   pre_e_p_lsb  pre_e_n_lsb  pre_o_p_lsb  pre_o_n_lsb  ckf_p ckf_n q_p_pre_lsb  q_n_pre_lsb  vcc vss bias final_mux
XFMMAINLSB  main_e_p_lsb main_e_n_lsb main_o_p_lsb main_o_n_lsb ckf_p ckf_n q_p_main_lsb q_n_main_lsb vcc vss bias final_mux
XFMPOSTLSB  post_e_p_lsb post_e_n_lsb post_o_p_lsb post_o_n_lsb ckf_p ckf_n q_p_post_lsb q_n_post_lsb vcc vss bias final_mux

* -----------------------------------------------------------------------------
* Predriver load stand-in
* -----------------------------------------------------------------------------
* Each output side carries 32 predriver bases. Sixteen pairs run at 0.8 mA and
* sixteen sit with their tails off. The running pairs are separate instances
* because m on the kit HBT scales its current but not its thermal resistance,
* which heats an m=16 device by over 100 K. The idle pairs carry no current
* and are one pair at m=16.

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

.subckt predriver_load a b vcl vss bias
XON1  a b vcl vss bias predriver_pair
XON2  a b vcl vss bias predriver_pair
XON3  a b vcl vss bias predriver_pair
XON4  a b vcl vss bias predriver_pair
XON5  a b vcl vss bias predriver_pair
XON6  a b vcl vss bias predriver_pair
XON7  a b vcl vss bias predriver_pair
XON8  a b vcl vss bias predriver_pair
XON9  a b vcl vss bias predriver_pair
XON10 a b vcl vss bias predriver_pair
XON11 a b vcl vss bias predriver_pair
XON12 a b vcl vss bias predriver_pair
XON13 a b vcl vss bias predriver_pair
XON14 a b vcl vss bias predriver_pair
XON15 a b vcl vss bias predriver_pair
XON16 a b vcl vss bias predriver_pair
XOFF  a b vcl vss      predriver_pair_off m=16
CWA   a vss 250f   ; wire load estimate
CWB   b vss 250f   ; wire load estimate
.ends predriver_load

XLDPREMSB   q_p_pre_msb  q_n_pre_msb  vcl vss bias predriver_load
XLDMAINMSB  q_p_main_msb q_n_main_msb vcl vss bias predriver_load
XLDPOSTMSB  q_p_post_msb q_n_post_msb vcl vss bias predriver_load
XLDPRELSB   q_p_pre_lsb  q_n_pre_lsb  vcl vss bias predriver_load
XLDMAINLSB  q_p_main_lsb q_n_main_lsb vcl vss bias predriver_load
XLDPOSTLSB  q_p_post_lsb q_n_post_lsb vcl vss bias predriver_load

.tran 0.5p {tstop} 0 1p

.control
set noaskquit

* -----------------------------------------------------------------------------
* PRBS7 symbols
* -----------------------------------------------------------------------------
* Successive PRBS7 bits form each symbol, MSB first, from an all-ones seed.

let symbol_count = 64
let cycle_count  = symbol_count/2
let bit_count    = 2*symbol_count
let prbs         = vector(bit_count)
let register     = vector(7)*0 + 1
let k = 0
while k < bit_count
  let prbs[k] = register[6]
  let feedback = register[6] + register[5] - 2*register[6]*register[5]
  let j = 6
  while j > 0
    let register[j] = register[j-1]
    let j = j - 1
  end
  let register[0] = feedback
  let k = k + 1
end

let symbol_bits = vector(bit_count)
let k = 0
while k < symbol_count
  let symbol_bits[k] = prbs[2*k]
  let symbol_bits[symbol_count + k] = prbs[2*k+1]
  let k = k + 1
end

* streams E MSB, O MSB, E LSB, O LSB
set source_p_list = ( vepm vopm vepl vopl )
set source_n_list = ( venm vonm venl vonl )

* -----------------------------------------------------------------------------
* Stress device list
* -----------------------------------------------------------------------------
* Every npn13G2 of the two clock buffers with their Vbe references, the 14
* tap latches and the 6 final muxes. The predriver stand-in is load, not
* design, and is left out.

set device_collector = ( )
set device_base      = ( )
set device_emitter   = ( )

set buffer_name   = ( xcktap xckfm )
set buffer_output = ( ckt ckf )
let buffer = 1
while buffer <= 2
  set name = $buffer_name[$&buffer]
  set out  = $buffer_output[$&buffer]
  set device_collector = ( $device_collector {$out}_n {$out}_p {$name}.base {$name}.gate_n {$name}.drain )
  set device_base      = ( $device_base ck8_p ck8_n {$name}.base {$name}.gate_n {$name}.gate_n )
  set device_emitter   = ( $device_emitter {$name}.tail {$name}.tail vss {$name}.base {$name}.vbe )
  let buffer = buffer + 1
end

foreach bit msb lsb
  set chain = xtc{$bit}
  set latch_name     = ( xpree xcapo xpreo xmaine xmaino xposte xposto )
  set latch_input_p  = ( e_p_{$bit} o_p_{$bit} {$chain}.o_capture_p pre_o_p_{$bit} pre_e_p_{$bit} main_o_p_{$bit} main_e_p_{$bit} )
  set latch_input_n  = ( e_n_{$bit} o_n_{$bit} {$chain}.o_capture_n pre_o_n_{$bit} pre_e_n_{$bit} main_o_n_{$bit} main_e_n_{$bit} )
  set latch_output_p = ( pre_e_p_{$bit} {$chain}.o_capture_p pre_o_p_{$bit} main_e_p_{$bit} main_o_p_{$bit} post_e_p_{$bit} post_o_p_{$bit} )
  set latch_output_n = ( pre_e_n_{$bit} {$chain}.o_capture_n pre_o_n_{$bit} main_e_n_{$bit} main_o_n_{$bit} post_e_n_{$bit} post_o_n_{$bit} )
  set latch_clock_p  = ( ckt_n ckt_n ckt_p ckt_n ckt_p ckt_n ckt_p )
  set latch_clock_n  = ( ckt_p ckt_p ckt_n ckt_p ckt_n ckt_p ckt_n )
  let latch = 1
  while latch <= 7
    set name = {$chain}.$latch_name[$&latch]
    set dp = $latch_input_p[$&latch]
    set dn = $latch_input_n[$&latch]
    set qp = $latch_output_p[$&latch]
    set qn = $latch_output_n[$&latch]
    set cp = $latch_clock_p[$&latch]
    set cn = $latch_clock_n[$&latch]
    set device_collector = ( $device_collector $qn $qp $qn $qp {$name}.track {$name}.hold )
    set device_base      = ( $device_base $dp $dn $qp $qn $cp $cn )
    set device_emitter   = ( $device_emitter {$name}.track {$name}.track {$name}.hold {$name}.hold {$name}.tail {$name}.tail )
    let latch = latch + 1
  end
end

foreach tap pre main post
  foreach bit msb lsb
    set name = xfm{$tap}{$bit}
    set input = {$tap}_
    set device_collector = ( $device_collector {$name}.e_buf_n {$name}.e_buf_p {$name}.o_buf_n {$name}.o_buf_p )
    set device_base      = ( $device_base {$input}e_p_{$bit} {$input}e_n_{$bit} {$input}o_p_{$bit} {$input}o_n_{$bit} )
    set device_emitter   = ( $device_emitter {$name}.e_tail {$name}.e_tail {$name}.o_tail {$name}.o_tail )
    set device_collector = ( $device_collector q_n_{$tap}_{$bit} q_p_{$tap}_{$bit} q_n_{$tap}_{$bit} q_p_{$tap}_{$bit} {$name}.sel_e {$name}.sel_o )
    set device_base      = ( $device_base {$name}.e_buf_p {$name}.e_buf_n {$name}.o_buf_p {$name}.o_buf_n ckf_p ckf_n )
    set device_emitter   = ( $device_emitter {$name}.sel_e {$name}.sel_e {$name}.sel_o {$name}.sel_o {$name}.sel_tail {$name}.sel_tail )
  end
end

* -----------------------------------------------------------------------------
* Run list
* -----------------------------------------------------------------------------
* The run at offset 0 is the fixed bench phase and carries every measurement.
* The others move the data against ck8 to find the zero-error window.

let ui = 62.5e-12
let period = 125e-12
let sweep_offset = (vector(7) - 3)*20e-12
let run_count = length(sweep_offset)
set sweep_errors = ( )
unset measure_failed

set order_plus  = ( q_p_pre_msb q_p_main_msb q_p_post_msb q_p_pre_lsb q_p_main_lsb q_p_post_lsb )
set order_minus = ( q_n_pre_msb q_n_main_msb q_n_post_msb q_n_pre_lsb q_n_main_lsb q_n_post_lsb )
let tap_delay_slots = vector(6)*0
let tap_delay_slots[1] = 1
let tap_delay_slots[2] = 2
let tap_delay_slots[4] = 1
let tap_delay_slots[5] = 2
let first_cycle = 4
let last_cycle  = 30
let order_samples = 2*(last_cycle - first_cycle + 1)

* tail devices, kept beside every node for the margin print
set tail_list = ( xcktap.xm1 xckfm.xm1 )
foreach bit msb lsb
  foreach latch xpree xcapo xpreo xmaine xmaino xposte xposto
    set tail_list = ( $tail_list xtc{$bit}.{$latch}.xm1 )
  end
end
foreach tap pre main post
  foreach bit msb lsb
    set tail_list = ( $tail_list xfm{$tap}{$bit}.xm1 xfm{$tap}{$bit}.xme xfm{$tap}{$bit}.xmo )
  end
end
set save_list = ( all )
foreach tail $tail_list
  set save_list = ( $save_list @n.{$tail}.nsg13_hv_nmos[vsat] )
end
save $save_list

let run = 0
while run < run_count
  let data_time = tin_time + sweep_offset[run]
* source patterns
  let point_count = 4*cycle_count
  let stream = 0
  while stream < 4
    let bit_offset = floor(stream/2)*symbol_count + stream - 2*floor(stream/2)
    let wave_p = vector(point_count)
    let wave_n = vector(point_count)
    let i = 0
    while i < cycle_count
      let bit_now = symbol_bits[bit_offset + 2*i]
      let level_p = vcc_level - 0.3 + 0.3*bit_now
      let level_n = vcc_level - 0.3*bit_now
      if i = 0
        let wave_p[0] = 1e-12
        let wave_n[0] = 1e-12
      else
        let wave_p[4*i] = data_time + i*period + 21e-12
        let wave_n[4*i] = data_time + i*period + 21e-12
      end
      let wave_p[4*i+1] = level_p
      let wave_n[4*i+1] = level_n
      if i < cycle_count - 1
        let wave_p[4*i+2] = data_time + (i+1)*period - 21e-12
        let wave_n[4*i+2] = data_time + (i+1)*period - 21e-12
      else
        let wave_p[4*i+2] = stop_time
        let wave_n[4*i+2] = stop_time
      end
      let wave_p[4*i+3] = level_p
      let wave_n[4*i+3] = level_n
      let i = i + 1
    end
    let entry = stream + 1
    set source_p = $source_p_list[$&entry]
    set source_n = $source_n_list[$&entry]
    alter @{$source_p}[pwl] = wave_p
    alter @{$source_n}[pwl] = wave_n
    let stream = stream + 1
  end

  let finish = stop_time
  let finished = 0
  tran 0.5p $&finish 0 1p
  let finished = vecmax(time)

  if finished < stop_time*0.999
    echo run $&run did not finish
    set measure_failed
  end

* capture instants at the tap latches
  let clock_source = v(ck8_p_src) - v(ck8_n_src)
  let clock_tap    = v(ckt_p) - v(ckt_n)
  let clock_mux    = v(ckf_p) - v(ckf_n)
  let settle = tck_time + 9.5*period
  let tap_delay = 1e9
  let mux_delay = 1e9
  meas tran tap_delay trig clock_source val=0 td=$&settle rise=1 targ clock_tap val=0 td=$&settle rise=1
  meas tran mux_delay trig clock_source val=0 td=$&settle rise=1 targ clock_mux val=0 td=$&settle rise=1
  if tap_delay > 1e8 or mux_delay > 1e8
    echo clock buffer delay not measured
    set measure_failed
  end

* sample times and expected bits
  let order_time     = vector(6*order_samples)
  let order_expected = vector(6*order_samples)
  let output_phase   = vector(6)
  let output = 0
  while output < 6
    let entry = output + 1
    set plus  = $order_plus[$&entry]
    set minus = $order_minus[$&entry]
    let output_wave = v($plus) - v($minus)
    let crossing = 1e9
    meas tran crossing when output_wave=0 cross=1 td=$&settle
    if crossing > 1e8
      echo no crossing on $plus
      set measure_failed
    end
    let output_phase[output] = crossing - tck_time - ui*floor((crossing - tck_time)/ui)
    let bit_base = symbol_count*floor(output/3)
    let sample = 0
    while sample < order_samples
      let slot = 2*first_cycle + sample
      let source_slot = slot - tap_delay_slots[output]
      let cycle = floor(source_slot/2)
      let capture = tck_time + cycle*period + tap_delay
      let data_index = floor((capture - data_time)/period)
      if data_index < 0
        let data_index = 0
      end
      let symbol = 2*data_index + source_slot - 2*cycle
      let index = output*order_samples + sample
      let order_time[index] = tck_time + slot*ui + output_phase[output] + ui/2
      let order_expected[index] = symbol_bits[bit_base + symbol]
      let sample = sample + 1
    end
    let output = output + 1
  end

  source ecl_back_order.sp
  remcirc
  let offset_ps = sweep_offset[run]*1e12
  echo data offset $&offset_ps ps, order errors $&order_errors
  set sweep_errors = ( $sweep_errors $&order_errors )

  if abs(sweep_offset[run]) < 1e-15
    source ecl_back_fixed.sp
    remcirc
  end

  destroy
  let run = run + 1
end

* -----------------------------------------------------------------------------
* Zero-error window
* -----------------------------------------------------------------------------
* Widest run of zero-error offsets around the fixed phase, printed as the E and
* O transition time after the ck8 rising edge at the source.

let window_low  = 1e9
let window_high = -1e9
let run = 0
let centre = 0
while run < run_count
  if abs(sweep_offset[run]) < 1e-15
    let centre = run
  end
  let run = run + 1
end
let entry = centre + 1
if $sweep_errors[$&entry] eq 0
  let run = centre
  let inside = 1
  while run >= 0 and inside > 0
    let entry = run + 1
    if $sweep_errors[$&entry] eq 0
      let window_low = sweep_offset[run]
    else
      let inside = 0
    end
    let run = run - 1
  end
  let run = centre
  let inside = 1
  while run < run_count and inside > 0
    let entry = run + 1
    if $sweep_errors[$&entry] eq 0
      let window_high = sweep_offset[run]
    else
      let inside = 0
    end
    let run = run + 1
  end
  let window_start = (tin_time - tck_time + window_low)*1e12
  let window_end   = (tin_time - tck_time + window_high)*1e12
  echo window_start_ps = $&window_start
  echo window_end_ps = $&window_end
else
  echo window: the fixed phase itself has errors
end
echo sweep offsets_ps and errors:
print sweep_offset*1e12
echo $sweep_errors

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

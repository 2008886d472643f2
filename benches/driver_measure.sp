* =============================================================================
* driver_measure.sp  control script of the driver bench
* =============================================================================
* Values that outlive a plot travel in shell variables. Every flag starts at
* failure and is set only inside a branch that a good result reaches, because
* a control line that meets a missing vector reports and carries on.

set noaskquit
set fails = 0
set pat_values = ( 0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 )

* -----------------------------------------------------------------------------
* Pad capacitance
* -----------------------------------------------------------------------------

set cpad_ok = 0
ac lin 8 1g 8g
let cpad = -imag(i(vpa)) / (2*pi*frequency) * 1e15
let cpad8 = real(cpad[7])
if cpad8 gt 10
  if cpad8 lt 1000
    set cpad_ok = 1
    echo "pad_c_ff = $&cpad8"
  end
end
if $cpad_ok eq 0
  echo "pad_c_ff failed"
  let nf = $fails + 1
  set fails = "$&nf"
end

* -----------------------------------------------------------------------------
* Two tap maps
* -----------------------------------------------------------------------------

set vbc_worst = -9
set vce_low = 9
set vce_high = -9
set dot_d = .d
set dot_en = .en
set dot_xp = .xp
set dot_e = .e
set dot_xdrv_e = .xdrv.e
set us = _
set sp = p
set sn = n

foreach mp 0 1
  alterparam map=$mp
  reset
  set run_ok = 0
  tran 0.5p 2.2n 0 1p
  if length(time) gt 1000
    set run_ok = 1
  end
  if $run_ok eq 0
    echo "tran of map $mp failed"
    let nf = $fails + 1
    set fails = "$&nf"
  end

  * device rule figures
  let vbcmax = $vbc_worst
  let vcemin = $vce_low
  let vcemax = $vce_high
  let vcc_half = vcc_pkg[0] / 2
  let ndev = 0
  foreach s 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    foreach b m l
      unlet d
      unlet a
      let d = v(xs$s$dot_d$b$sp) - v(padn)
      let a = vecmax(d)
      if a gt -100
        let ndev = ndev + 1
      end
      if a gt vbcmax
        let vbcmax = a
      end
      unlet d
      unlet a
      let d = v(xs$s$dot_d$b$sn) - v(padp)
      let a = vecmax(d)
      if a gt -100
        let ndev = ndev + 1
      end
      if a gt vbcmax
        let vbcmax = a
      end
      foreach o padp padn
        unlet d
        unlet a
        let d = v($o) - v(xs$s$dot_xdrv_e$b)
        let a = vecmin(d)
        if a gt -100
          let ndev = ndev + 1
        end
        if a lt vcemin
          let vcemin = a
        end
        let a = vecmax(d)
        if a gt vcemax
          let vcemax = a
        end
      end
      foreach t pre main post
        foreach side p n
          foreach o p n
            unlet d
            unlet a
            let d = v($b$t$us$side) - v(xs$s$dot_d$b$o)
            let a = vecmax(d)
            if a gt -100
              let ndev = ndev + 1
            end
            if a gt vbcmax
              let vbcmax = a
            end
          end
        end
      end
      * a disabled pair runs on its 0.5 uA keeper, so only enabled pairs set the Vce minimum
      foreach k 0 1 2 3 4 5
        let en = mean(v(xs$s$dot_en$k))
        foreach o p n
          unlet d
          unlet a
          let d = v(xs$s$dot_d$b$o) - v(xs$s$dot_xp$b$dot_e$k)
          let a = vecmax(d)
          if a gt -100
            let ndev = ndev + 1
          end
          if a gt vcemax
            let vcemax = a
          end
          if en gt vcc_half
            let a = vecmin(d)
            if a lt vcemin
              let vcemin = a
            end
          end
        end
      end
    end
  end
  if ndev ne 896
    echo "npn figures of map $mp read $&ndev of 896 device figures"
    let nf = $fails + 1
    set fails = "$&nf"
  end
  set vbc_worst = "$&vbcmax"
  set vce_low = "$&vcemin"
  set vce_high = "$&vcemax"

  * eye-centre levels
  let vd = v(padp) - v(padn)
  let icc = -i(vcc)
  linearize vd icc ka kb km
  compose pat values $pat_values
  let ui = 62.5e-12
  let dt = time[1] - time[0]
  let i0 = floor(17*ui/dt)
  let i1 = floor(33*ui/dt)
  unlet iccm
  let iccm = mean(icc[i0,i1]) * 1e3
  set icc_ok = 0
  if iccm gt 1
    set icc_ok = 1
  end
  if $icc_ok eq 0
    echo "supply current of map $mp failed"
    let nf = $fails + 1
    set fails = "$&nf"
  end

  * record 4 is the pad, the others are known answers
  if $mp eq 0
    set records = ( 1 2 3 5 4 )
  else
    set records = ( 4 )
  end
  foreach rec $records
    if $rec eq 1
      set w = ka
    end
    if $rec eq 2
      set w = kb
    end
    if $rec eq 3
      set w = km
    end
    if $rec eq 4
      set w = vd
    end
    if $rec eq 5
      set w = no_record
    end
    unlet wave
    let wave = $w
    let best = -9
    let bestph = -1
    if $mp eq 1
      let best = 1
      let bestph = $phase0
    else
      let ph = 0
      while ph lt 125e-12
        let lo = vector(4)*0 + 9
        let hi = vector(4)*0 - 9
        let k = 17
        while k lt 33
          let idx = floor((k*ui + ph)/dt + 0.5)
          unlet x
          let x = wave[idx]
          let s = pat[(k-1)%16]
          if x lt lo[s]
            let lo[s] = x
          end
          if x gt hi[s]
            let hi[s] = x
          end
          let k = k + 1
        end
        let open = lo[1] - hi[0]
        if lo[2] - hi[1] lt open
          let open = lo[2] - hi[1]
        end
        if lo[3] - hi[2] lt open
          let open = lo[3] - hi[2]
        end
        if open gt best
          let best = open
          let bestph = ph
        end
        let ph = ph + 2e-12
      end
    end

    * means at the chosen phase, a level without samples refuses the record
    let sum = vector(4)*0
    let cnt = vector(4)*0
    let k = 17
    while k lt 33
      let idx = floor((k*ui + bestph)/dt + 0.5)
      let s = pat[(k-1)%16]
      unlet x
      let x = wave[idx]
      if x gt -100
        let sum[s] = sum[s] + x
        let cnt[s] = cnt[s] + 1
      end
      let k = k + 1
    end
    set levels_ok = 0
    if cnt[0] gt 0
      if cnt[1] gt 0
        if cnt[2] gt 0
          if cnt[3] gt 0
            if best gt 0
              set levels_ok = 1
            end
          end
        end
      end
    end
    if $levels_ok eq 1
      let lv = sum / cnt * 1e3
    else
      let lv = vector(4)*0
    end
    let vmid = (lv[0] + lv[3]) / 2
    let es1 = (lv[1] - vmid) / (lv[0] - vmid)
    let es2 = (lv[2] - vmid) / (lv[3] - vmid)
    let rlm = 3*es1
    if 3*es2 lt rlm
      let rlm = 3*es2
    end
    if 2 - 3*es1 lt rlm
      let rlm = 2 - 3*es1
    end
    if 2 - 3*es2 lt rlm
      let rlm = 2 - 3*es2
    end
    let swing = lv[3] - lv[0]
    let v0 = lv[0]
    let v1 = lv[1]
    let v2 = lv[2]
    let v3 = lv[3]

    * known answers
    if $rec eq 3 or $rec eq 5
      if $levels_ok eq 1
        echo "known answer $w was not refused"
        let nf = $fails + 1
        set fails = "$&nf"
      else
        echo "known answer $w refused"
      end
    end
    let target = vector(4)
    let target[0] = -300
    let target[3] = 300
    if $rec eq 1
      let target[1] = -120
      let target[2] = 100
    end
    if $rec eq 2
      let target[1] = -100
      let target[2] = 120
    end
    if $rec lt 3
      set kat_ok = 0
      if $levels_ok eq 1
        let err = vecmax(abs(lv - target))
        if err lt 1
          if abs(rlm - 0.8) lt 0.005
            set kat_ok = 1
          end
        end
      end
      if $kat_ok eq 1
        echo "known answer $w passed, rlm $&rlm"
      else
        echo "known answer $w failed"
        let nf = $fails + 1
        set fails = "$&nf"
      end
    end

    * pad figures
    if $rec eq 4
      if $levels_ok eq 0
        echo "pad levels of map $mp failed"
        let nf = $fails + 1
        set fails = "$&nf"
      end
      if $mp eq 0
        set phase0 = "$&bestph"
        set gain0 = "$&swing"
        set mid0 = "$&vmid"
        let phps = bestph * 1e12
        echo "pad_v0_mv = $&v0"
        echo "pad_v1_mv = $&v1"
        echo "pad_v2_mv = $&v2"
        echo "pad_v3_mv = $&v3"
        echo "rlm = $&rlm"
        echo "swing_mv = $&swing"
        let openmv = best * 1e3
        echo "eye_open_mv = $&openmv"
        echo "eye_phase_ps = $&phps"
        echo "vcc_current_ma = $&iccm"
      else
        * 12 main, 1 pre and 3 post slices with the minus sign
        let g = $gain0 / 6
        let emax = 0
        let esq = 0
        let k = 17
        while k lt 33
          let idx = floor((k*ui + bestph)/dt + 0.5)
          let lpre = 2*pat[k%16] - 3
          let lmain = 2*pat[(k-1)%16] - 3
          let lpost = 2*pat[(k-2)%16] - 3
          let want = $mid0 + g * (12*lmain - lpre - 3*lpost) / 16
          let e = wave[idx]*1e3 - want
          let esq = esq + e*e
          if abs(e) gt emax
            let emax = abs(e)
          end
          let k = k + 1
        end
        let erms = sqrt(esq / 16)
        echo "mixed_error_rms_mv = $&erms"
        echo "mixed_error_max_mv = $&emax"
        echo "mixed_vcc_current_ma = $&iccm"
      end
    end
  end
  destroy all
end

echo "vbc_max_v = $vbc_worst"
echo "vce_min_v = $vce_low"
echo "vce_max_v = $vce_high"
echo "failures = $fails"
if $fails eq 0
  quit 0
else
  quit 1
end

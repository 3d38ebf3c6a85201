rusty-splitter dac: static transfer of rdac6 over the 64 codes
* ----------------------------------------------------------------------------
* dac.sp  static linearity and range of rdac6
* ----------------------------------------------------------------------------
* Each code's deviation from its ideal tap is carried between operating points
* in nanovolts, because a control variable keeps six significant digits and
* VDAC itself would then be quantised in 10 uV steps (0.005 LSB). INL is taken
* against the ideal taps VREFL + k (VREFH - VREFL)/64, not an end-point line.
* The default reltol leaves node errors of a few microvolts, so it is tightened.

* ---------------------------------------------------------------- include
.include $ROOT/benches/lib/conditions.inc

* ---------------------------------------------------------------- options
.option reltol=1e-7 vntol=1e-12

* ---------------------------------------------------------------- supplies
Vdd     vdd   0  {vdd}
Vddd    vddd  0  {vdd}
Vrefh   vrefh 0  {vrefh}
Vrefl   vrefl 0  {vrefl}

* ---------------------------------------------------------------- code drive
Vcode5  c5 0 0
Vcode4  c4 0 0
Vcode3  c3 0 0
Vcode2  c2 0 0
Vcode1  c1 0 0
Vcode0  c0 0 0
xbuf5   c5 0 0 vddd vddd d5 sky130_fd_sc_hd__buf_2
xbuf4   c4 0 0 vddd vddd d4 sky130_fd_sc_hd__buf_2
xbuf3   c3 0 0 vddd vddd d3 sky130_fd_sc_hd__buf_2
xbuf2   c2 0 0 vddd vddd d2 sky130_fd_sc_hd__buf_2
xbuf1   c1 0 0 vddd vddd d1 sky130_fd_sc_hd__buf_2
xbuf0   c0 0 0 vddd vddd d0 sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------- DUT
xdac    vdd 0 vrefh vrefl d5 d4 d3 d2 d1 d0 vdac                rdac6

* ---------------------------------------------------------------- replica gate
* VDAC drives only the gate of the NMOS replica in fb_replica (M7)
xload   0 vdac 0 0 sky130_fd_pr__nfet_01v8 L=1.78 W=24 nf=2
+ ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)'
+ nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

* ---------------------------------------------------------------- analysis
.control
op
let high = v(vddd)
set logic_high = "$&high"
let lsb = (v(vrefh) - v(vrefl)) / 64
let lsb_mv = 1000 * lsb
let lsb_nv = 1e9 * lsb
set lsb_nv = "$&lsb_nv"
echo "lsb_mv = $&lsb_mv"

* sweep state
set code = 0
set previous_nv = 0
set least_step = 1e9
set worst_dnl = 0
set worst_inl = 0
set worst_tap_error = 0
set nonmonotonic = 0

foreach bit5 0 1
  let level = $bit5 * $logic_high
  alter vcode5 dc = $&level
  foreach bit4 0 1
    let level = $bit4 * $logic_high
    alter vcode4 dc = $&level
    foreach bit3 0 1
      let level = $bit3 * $logic_high
      alter vcode3 dc = $&level
      foreach bit2 0 1
        let level = $bit2 * $logic_high
        alter vcode2 dc = $&level
        foreach bit1 0 1
          let level = $bit1 * $logic_high
          alter vcode1 dc = $&level
          foreach bit0 0 1
            let level = $bit0 * $logic_high
            alter vcode0 dc = $&level
            op

            * deviation from the ideal tap, and VDAC against the selected tap
            let deviation_nv = 1e9 * (v(vdac) - v(vrefl)) - $code * $lsb_nv
            if $code = 0
              let tap_error_nv = 1e9 * abs(v(vdac) - v(vrefl))
              let vdac_low_v = v(vdac)
              print vdac_low_v
            else
              let tap_error_nv = 1e9 * abs(v(vdac) - v(xdac.tap$code))
            end
            if $code = 63
              let vdac_high_v = v(vdac)
              print vdac_high_v
            end

            let inl = abs(deviation_nv) / $lsb_nv
            if inl > $worst_inl
              set worst_inl = "$&inl"
            end
            if tap_error_nv > $worst_tap_error
              set worst_tap_error = "$&tap_error_nv"
            end

            * code-to-code step
            if $code > 0
              let step = 1 + (deviation_nv - $previous_nv) / $lsb_nv
              let dnl = abs(step - 1)
              if step < $least_step
                set least_step = "$&step"
              end
              if dnl > $worst_dnl
                set worst_dnl = "$&dnl"
              end
              if step <= 0
                let count = $nonmonotonic + 1
                set nonmonotonic = "$&count"
              end
            end

            set previous_nv = "$&deviation_nv"
            let next = $code + 1
            set code = "$&next"
          end
        end
      end
    end
  end
end

* figures
if $code = 64
  echo "least_step_lsb = $least_step"
  echo "dnl_lsb = $worst_dnl"
  echo "inl_lsb = $worst_inl"
  echo "nonmonotonic_steps = $nonmonotonic"
  let tap_error_uv = $worst_tap_error / 1000
  echo "tap_error_uv = $&tap_error_uv"
else
  echo "the sweep ran $code codes, not 64"
end
.endc

.end

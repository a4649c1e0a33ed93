* mixer-switch gate load on one VCO output, sky130 tt 27 C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.options reltol=1e-4

* OUTPUT COMMON MODE
VDD vdd 0 1.8
XP pd pd vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 nf=1
IP pd 0 7u

* TWO SWITCHES, ONE LINE PER FINGER
VG gd 0 dc 1.2 ac 1
VS g gd dc 0 sin(0 0.15 403.5meg)
VCM sd 0 0.9
XA1 sd g sd 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XA2 sd g sd 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XB1 sd g sd 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1
XB2 sd g sd 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1

.control
set vdd = 1.8
set vthvec = "@m.xa1.msky130_fd_pr__nfet_01v8[vth]"
set vthpvec = "@m.xp.msky130_fd_pr__pfet_01v8[vth]"
set freq_ac = 400e6
set freq_tr = 403.5e6
set amp = 0.15
set step = 0.05

* OUTPUT COMMON MODE
op
let vocm = v(pd)
let vsg = $vdd - vocm
let vthp = $vthpvec
set vocm = "$&vocm"
echo VOCM vsg_v $&vsg vocm_v $vocm vthp_v $&vthp
alter vg dc = $vocm

let npts = floor($vdd / $step + 0.5) + 1
set npts = "$&npts"
let period = 1 / $freq_tr
let tstep = period / 500
let tstop = 4 * period
set tstep = "$&tstep"
set tstop = "$&tstop"

set prev_ov = 0
set prev_vcm = 0

* SWEEP, THEN THRESHOLD AND 150 MV OVERDRIVE POINTS
* A crossing below VCM = 0 is extrapolated from the first two points, so the
* extra point may lie below ground.
echo ROWHEAD vcm_v vgs_v vth_v ovd_v c_ac_ff c_ls_ff g_ls_us
let kmax = $npts + 2
set kmax = "$&kmax"
set k = 0
repeat $kmax
  if $k < $npts
    let vcmval = $k * $step
  else
    if $k = $npts
      let vcmval = $vcm_th
      set tag = TH
    else
      let vcmval = $vcm_ov
      set tag = OV
    end
  end
  set vcmval = "$&vcmval"
  alter vcm dc = $vcmval

  op
  let vth = $vthvec
  let vgs = $vocm - $vcmval
  let ovd = vgs - vth
  set vth = "$&vth"
  set vgs = "$&vgs"
  set ovd = "$&ovd"

  ac lin 1 $freq_ac $freq_ac
  let cac = imag(-i(vg)) / (2 * pi * $freq_ac) * 1e15
  set cac = "$&cac"

  tran $tstep $tstop 0 $tstep
  linearize
  let w = 2 * pi * $freq_tr
  let ig = -i(vg)
  let pc = ig * cos(w * time)
  let ps = ig * sin(w * time)
  let bq = 2 * mean(pc[500,1999])
  let ai = 2 * mean(ps[500,1999])
  let cls = bq / (w * $amp) * 1e15
  let gls = ai / $amp * 1e6
  set cls = "$&cls"
  set gls = "$&gls"

  if $k < $npts
    echo ROW $vcmval $vgs $vth $ovd $cac $cls $gls
    if $k = 1
      if $prev_ov < 0
        let x = $prev_vcm + $step * $prev_ov / ($prev_ov - $ovd)
        set vcm_th = "$&x"
      end
      if $prev_ov < 0.15
        let x = $prev_vcm + $step * ($prev_ov - 0.15) / ($prev_ov - $ovd)
        set vcm_ov = "$&x"
      end
    end
    if $k > 0
      if $prev_ov >= 0
        if $ovd < 0
          let x = $prev_vcm + $step * $prev_ov / ($prev_ov - $ovd)
          set vcm_th = "$&x"
        end
      end
      if $prev_ov >= 0.15
        if $ovd < 0.15
          let x = $prev_vcm + $step * ($prev_ov - 0.15) / ($prev_ov - $ovd)
          set vcm_ov = "$&x"
        end
      end
    end
    set prev_ov = $ovd
    set prev_vcm = $vcmval
  else
    echo POINT $tag $vcmval $vgs $vth $ovd $cac $cls $gls
  end
  let knext = $k + 1
  set k = "$&knext"
  destroy all
end
.endc
.end

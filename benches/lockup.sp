Powtick lock-up margin above coarse code 31

* SUPPLY AND BIAS
VDD vdd 0 {vdd}
IREF 0 iref 20u
RIREF iref 0 10meg
VEN en 0 {vdd}
XBIAS iref en vbn vbc hold vdd 0 powtick_bias
* FINE 15 on every bank, the slowest setting
VFINE fh 0 {vdd}

* RING AT CODE 31 PLUS D UNITS
* The core's ring with d of the 168 unit sources moved from the input pairs' tails to
* the latches' (code 31 has 94 on the latch and 74 on the pair), so the latch share is
* 0.560 + d/168. The tails are the steering's unit sources, grouped as in the steering.
.subckt rung vbn vbc fh op on vdd vss d=0
XML1 fl1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m={94+d} mult={94+d} ad=0.12 as=0.12 pd=1.42 ps=1.42
XKL1 tl1 vbc fl1 vss sky130_fd_pr__nfet_01v8 w={0.42*(94+d)} l=0.5 ad={0.12*(94+d)} as={0.12*(94+d)} pd={0.84*(94+d)+0.58} ps={0.84*(94+d)+0.58}
XMP1 fp1 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m={74-d} mult={74-d} ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP1 tp1 vbc fp1 vss sky130_fd_pr__nfet_01v8 w={0.42*(74-d)} l=0.5 ad={0.12*(74-d)} as={0.12*(74-d)} pd={0.84*(74-d)+0.58} ps={0.84*(74-d)+0.58}
XML2 fl2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m={94+d} mult={94+d} ad=0.12 as=0.12 pd=1.42 ps=1.42
XKL2 tl2 vbc fl2 vss sky130_fd_pr__nfet_01v8 w={0.42*(94+d)} l=0.5 ad={0.12*(94+d)} as={0.12*(94+d)} pd={0.84*(94+d)+0.58} ps={0.84*(94+d)+0.58}
XMP2 fp2 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 m={74-d} mult={74-d} ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP2 tp2 vbc fp2 vss sky130_fd_pr__nfet_01v8 w={0.42*(74-d)} l=0.5 ad={0.12*(74-d)} as={0.12*(74-d)} pd={0.84*(74-d)+0.58} ps={0.84*(74-d)+0.58}
XS1 on op s1p s1n tp1 tl1 vss vdd vss powtick_stage
XS2 s1p s1n op on tp2 tl2 vss vdd vss powtick_stage
XKB vbn vbk vdd vss powtick_keeper
XB1P s1p fh fh fh fh vbk vdd vss powtick_capbank
XB1N s1n fh fh fh fh vbk vdd vss powtick_capbank
XB2P op fh fh fh fh vbk vdd vss powtick_capbank
XB2N on fh fh fh fh vbk vdd vss powtick_capbank
CW1P s1p vss 8f
CW1N s1n vss 8f
CW2P op vss 8f
CW2N on vss 8f
.ends rung

XR0 vbn vbc fh op0 on0 vdd 0 rung d=0
XR6 vbn vbc fh op6 on6 vdd 0 rung d=6
XR10 vbn vbc fh op10 on10 vdd 0 rung d=10
XR14 vbn vbc fh op14 on14 vdd 0 rung d=14
XR20 vbn vbc fh op20 on20 vdd 0 rung d=20

* LATCHED START
* Stage 1 holding against its input pair is the only kind of static state of this
* ring, so a ring whose latch can hold that state stays stopped
.ic v(xr0.s1p)={vdd} v(xr0.s1n)={vdd-0.34} v(op0)={vdd} v(on0)={vdd-0.34}
.ic v(xr6.s1p)={vdd} v(xr6.s1n)={vdd-0.34} v(op6)={vdd} v(on6)={vdd-0.34}
.ic v(xr10.s1p)={vdd} v(xr10.s1n)={vdd-0.34} v(op10)={vdd} v(on10)={vdd-0.34}
.ic v(xr14.s1p)={vdd} v(xr14.s1n)={vdd-0.34} v(op14)={vdd} v(on14)={vdd-0.34}
.ic v(xr20.s1p)={vdd} v(xr20.s1n)={vdd-0.34} v(op20)={vdd} v(on20)={vdd-0.34}

.tran 100p 300n 0 100p

.control
run

* SWING OVER THE LAST 100 NS
foreach d 0 6 10 14 20
  meas tran hi_$d max v(op$d) from=200n to=300n
  meas tran lo_$d min v(op$d) from=200n to=300n
end
let swing_mv_d0 = 1000*(hi_0 - lo_0)
let swing_mv_d6 = 1000*(hi_6 - lo_6)
let swing_mv_d10 = 1000*(hi_10 - lo_10)
let swing_mv_d14 = 1000*(hi_14 - lo_14)
let swing_mv_d20 = 1000*(hi_20 - lo_20)
echo "swing_mv_d0 = $&swing_mv_d0"
echo "swing_mv_d6 = $&swing_mv_d6"
echo "swing_mv_d10 = $&swing_mv_d10"
echo "swing_mv_d14 = $&swing_mv_d14"
echo "swing_mv_d20 = $&swing_mv_d20"

* MARGIN
* The largest share above code 31 up to which every ring still runs (50 mV of swing);
* -1 when code 31 itself holds
let lockup_margin = -1
if swing_mv_d0 > 50
  let lockup_margin = 0
  if swing_mv_d6 > 50
    let lockup_margin = 6/168
    if swing_mv_d10 > 50
      let lockup_margin = 10/168
      if swing_mv_d14 > 50
        let lockup_margin = 14/168
        if swing_mv_d20 > 50
          let lockup_margin = 20/168
        end
      end
    end
  end
end
echo "lockup_margin = $&lockup_margin"
.endc
.end

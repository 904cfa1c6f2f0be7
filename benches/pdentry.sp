* Gazelle5 power-down entry from the running macro, routed sequencer

.param vtune=0.6
.include $ROOT/benches/bench_pins.sp

* one probe for the whole macro, sequencer included
Vmacro vdd vddm 0

* blocks as in cells/gazelle5.sp
Xclamp pd pdb d vddm 0 gazelle5_clamp
Xbias iref pd pdb fast vbp vddm 0 gazelle5_bias
Xcore d gcore vbp vddm 0 gazelle5_core
Xcoil d g 0 gazelle5_coil
Xvar g vtune 0 gazelle5_varactor
.include $ROOT/benches/varwell.sp
Xband g band1 band0 pdb vddm 0 gazelle5_band
Xbuf g out pd pdb vbp vddm 0 gazelle5_buffer
Lwg g gwire 0.1n
Rwg gwire gcore 0.2
Cwb vbp 0 10f
Cwo out 0 5f

* The routed sequencer in kit cells, as in the pdown bench. With the merged core the
* whole deck takes 60 to 78 CPU s a corner, so the RTL view is not needed here.
.include $ROOT/cells/gazelle5_seq.sp
.include $ROOT/build/flow/gazelle5_seq_logic.sp
Xseq pd ref fast ready vddm 0 gazelle5_seq
Cready ready 0 10f

* Sequencer awake, as after a finished wake-up: both synchroniser flops and ready
* high, fast low, the count at 16 and the clock gated. A flop's slave latch has no
* defined operating point, so each one is held at its state for the operating point
* only (net5 is Q, net2 its complement).
.ic v(xseq.xlogic.xrouted.xrelease_sync_0___dff_pp0_.net5)={vdd}
+ v(xseq.xlogic.xrouted.xrelease_sync_0___dff_pp0_.net2)=0
+ v(xseq.xlogic.xrouted.xrelease_sync_1___dff_pp0_.net5)={vdd}
+ v(xseq.xlogic.xrouted.xrelease_sync_1___dff_pp0_.net2)=0
+ v(xseq.xlogic.xrouted.xready__dff_pn0_.net5)={vdd}
+ v(xseq.xlogic.xrouted.xready__dff_pn0_.net2)=0
+ v(xseq.xlogic.xrouted.xfast__dffe_pn1p_.net5)={vdd}
+ v(xseq.xlogic.xrouted.xfast__dffe_pn1p_.net2)=0
+ v(xseq.xlogic.xrouted.xcount_0___dffe_pn0n_.net5)=0
+ v(xseq.xlogic.xrouted.xcount_0___dffe_pn0n_.net2)={vdd}
+ v(xseq.xlogic.xrouted.xcount_1___dffe_pn0n_.net5)=0
+ v(xseq.xlogic.xrouted.xcount_1___dffe_pn0n_.net2)={vdd}
+ v(xseq.xlogic.xrouted.xcount_2___dffe_pn0n_.net5)=0
+ v(xseq.xlogic.xrouted.xcount_2___dffe_pn0n_.net2)={vdd}
+ v(xseq.xlogic.xrouted.xcount_3___dffe_pn0n_.net5)=0
+ v(xseq.xlogic.xrouted.xcount_3___dffe_pn0n_.net2)={vdd}
+ v(xseq.xlogic.xrouted.xcount_4___dffe_pn0n_.net5)={vdd}
+ v(xseq.xlogic.xrouted.xcount_4___dffe_pn0n_.net2)=0

* With these states held, Newton's first try at the operating point fails at slow and
* leaves dynamic gmin stepping a start it cannot recover from, so we go to gmin
* stepping straight away.
.option noopiter

* mid band code
Vb1 band1 0 0
Vb0 band0 0 {vdd}

* 50 fC kick into g at 0.1 ns
Ikick 0 g pulse(0 1m 0.1n 10p 10p 50p)

* ref and pd through 50 ohm with 50 ps edges. pd rises between two ref edges at
* 10.3 ns, when g already swings as far as it will, also at slow.
Vref ref_source 0 pulse(0 {vdd} 1n 50p 50p 3.15n 6.4n)
Rref ref_source ref 50
Vpd pd_source 0 pwl(0 0 10.3n 0 10.35n {vdd})
Rpd pd_source pd 50

.control
set num_threads=1
foreach copy $varwell
  let cell = 1
  while cell <= $varwell_cells
    altermod $copy$&cell$varwell_suffix tlevc=1
    let cell = cell + 1
  end
end
save i(vmacro) v(vdd) v(pd) v(fast) v(ready) v(out) v(vbp) v(d) v(g) v(xcore.gp) v(xbias.dn)
+ v(xband.en0) v(xband.en1) v(xbuf.vbn) v(xbuf.n1) v(xbuf.n2) v(xbuf.p1) v(xbuf.p2)
+ v(xbuf.s1) v(xbuf.s2) v(xbuf.dv1) v(xbuf.dv2) v(xbuf.og) v(xbuf.fb)

* The record ends 90 ns after pd rises, four times the slowest entry. With the record
* doubled to 200 ns, or the step halved to 50 ps, t_entry moved by 1 ps at most at any
* corner (signoff sim on edited copies at commit 842f257).
tran 100p 100n 0 100p
set tran_plot = $curplot
let vdd_level = v(vdd)[0]
let half = vdd_level/2

* awake before pd rose
meas tran fast_before find v(fast) at=10n
meas tran ready_before find v(ready) at=10n
if (fast_before > half) | (ready_before < half)
  echo "Error: the sequencer was not awake when pd rose"
end
meas tran t_pd when v(pd)=half rise=1
set pd_rise = "$&t_pd"

* Supply current averaged over one ref period centred on each point. ref keeps
* running in power-down, and each of its edges couples some 20 uA into vdd for
* a few tens of ps. That charge comes back on the next edge, so it averages out.
let charge = integ(i(vmacro))
linearize charge
let points = length(time)
let span = floor(6.4n/(time[1] - time[0]) + 0.5)
let late = charge[span, points-1]
let early = charge[0, points-1-span]
let i_mean = (late - early)/(time[span] - time[0])
let centre = floor(span/2)
let t_mid = time[centre, points-1-span+centre]

* last point at or over 10 uA, then the crossing after it
let busy = abs(i_mean) ge 10u
if busy[length(busy)-1]
  echo "Error: the supply current is still over 10 uA at the end of the record"
end
let index = vector(length(busy))
let k = vecmax(busy*index)
let over = abs(i_mean[k]) - 10u
let under = 10u - abs(i_mean[k+1])
let t_quiet = t_mid[k] + over/(over + under)*(t_mid[k+1] - t_mid[k])
let t_entry_ns = (t_quiet - $pd_rise)*1e9
echo "t_entry_ns = $&t_entry_ns"
set quiet = "$&t_quiet"
setplot $tran_plot

* Distance of each node from its park level at that moment. A failed find leaves
* a level more than vdd away, which fails the row.
let miss = 0
set worst = none
foreach node vbp xcore.gp xbias.dn fast xbuf.p1 xbuf.s1 xbuf.p2 xbuf.s2 xbuf.dv1 xbuf.dv2 xbuf.og xbuf.fb
  let level = -1
  meas tran level find v($node) at=$quiet
  let away = abs(vdd_level - level)
  if away > miss
    let miss = away
    set worst = $node
  end
end
foreach node d g xband.en0 xband.en1 xbuf.vbn xbuf.n1 xbuf.n2 out ready
  let level = vdd_level + 1
  meas tran level find v($node) at=$quiet
  let away = abs(level)
  if away > miss
    let miss = away
    set worst = $node
  end
end
let park_miss_mv = miss*1000
echo "park_miss_mv = $&park_miss_mv"
echo "farthest from its park level: $worst"
.endc
.end

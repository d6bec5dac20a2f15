phase_gen bench: phase intervals and strobe delay from the bias cell
* ----------------------------------------------------------------
* phase_gen.sp : phase intervals and strobe delay
* ----------------------------------------------------------------

* ---------------------------------------------------------------- supply and bias
vsup    vdd    0      {vdd}
ibias   0      ibias  5u
ribias  ibias  0      10meg
xbias   vdd 0 ibias vbp vbpc vbn vbnc vcmi bias

* ---------------------------------------------------------------- clock
* 1.2 MHz, 50% duty with 1 ns edges, first rise at 100 ns
vclk    clk_s  0      pulse(0 {vdd} 100n 1n 1n 415.667n 833.333n)
rclk    clk_s  clk    50

* ---------------------------------------------------------------- generator and loads
xphase  vdd 0 clk vbn vbnc p1 p1b p1e p1eb p2 p2b p2e p2eb strobe phase_gen

* 100 fF of switch gates and 20 fF of wiring on every phase
cp1     p1     0      120f
cp1b    p1b    0      120f
cp1e    p1e    0      120f
cp1eb   p1eb   0      120f
cp2     p2     0      120f
cp2b    p2b    0      120f
cp2e    p2e    0      120f
cp2eb   p2eb   0      120f

* two comparator clock inputs (about 10 fF of gates each) and wiring
cstrobe strobe 0      40f

.option method=gear reltol=1e-4
.tran 1n 2600n

* ---------------------------------------------------------------- figures
.control
set num_threads=1
save clk p1 p1e p2 p2e strobe vdd
run

let clkn    = v(clk)/v(vdd)
let p1n     = v(p1)/v(vdd)
let p1en    = v(p1e)/v(vdd)
let p2n     = v(p2)/v(vdd)
let p2en    = v(p2e)/v(vdd)
let stroben = v(strobe)/v(vdd)

* Every measure starts at -1, since a failed one keeps its old value,
* and a single missing edge voids every figure.
let edges = 3
let missing = 0
let delays = vector(edges)
let falls  = vector(edges)
let gaps   = vector(2*edges)
let leads  = vector(2*edges)

* ---------------- strobe against the edges of CLK
let k = 1
while k <= edges
  let t_clk = -1
  let t_strobe = -1
  meas tran t_clk when clkn=0.5 rise=$&k
  meas tran t_strobe when stroben=0.5 rise=$&k
  if t_clk < 0 | t_strobe < t_clk
    let missing = missing + 1
  end
  let delays[k-1] = (t_strobe - t_clk)*1e9

  let t_clk = -1
  let t_strobe = -1
  meas tran t_clk when clkn=0.5 fall=$&k
  meas tran t_strobe when stroben=0.5 fall=$&k
  if t_clk < 0 | t_strobe < t_clk
    let missing = missing + 1
  end
  let falls[k-1] = (t_strobe - t_clk)*1e9
  let k = k + 1
end

* ---------------- non-overlap gaps and early leads
let k = 1
while k <= edges
  let t_p1 = -1
  let t_p2 = -1
  meas tran t_p1 when p1n=0.5 fall=$&k
  meas tran t_p2 when p2n=0.5 rise=$&k
  if t_p1 < 0 | t_p2 < 0
    let missing = missing + 1
  end
  let gaps[2*k-2] = (t_p2 - t_p1)*1e9

  let t_p1 = -1
  let t_p2 = -1
  meas tran t_p2 when p2n=0.5 fall=$&k
  meas tran t_p1 when p1n=0.5 rise=$&k
  if t_p1 < 0 | t_p2 < 0
    let missing = missing + 1
  end
  let gaps[2*k-1] = (t_p1 - t_p2)*1e9

  let t_early = -1
  let t_late = -1
  meas tran t_early when p1en=0.5 fall=$&k
  meas tran t_late when p1n=0.5 fall=$&k
  if t_early < 0 | t_late < 0
    let missing = missing + 1
  end
  let leads[2*k-2] = (t_late - t_early)*1e9

  let t_early = -1
  let t_late = -1
  meas tran t_early when p2en=0.5 fall=$&k
  meas tran t_late when p2n=0.5 fall=$&k
  if t_early < 0 | t_late < 0
    let missing = missing + 1
  end
  let leads[2*k-1] = (t_late - t_early)*1e9
  let k = k + 1
end

if missing > 0
  echo "Error: $&missing edges missing"
  let strobe_delay_min_ns = -1
  let strobe_delay_max_ns = -1
  let strobe_fall_ns = -1
  let gap_ns = -1
  let early_ns = -1
else
  let strobe_delay_min_ns = vecmin(delays)
  let strobe_delay_max_ns = vecmax(delays)
  let strobe_fall_ns = vecmin(falls)
  let gap_ns = vecmin(gaps)
  let early_ns = vecmin(leads)
end
echo "strobe_delay_min_ns = $&strobe_delay_min_ns"
echo "strobe_delay_max_ns = $&strobe_delay_max_ns"
echo "strobe_fall_ns = $&strobe_fall_ns"
echo "gap_ns = $&gap_ns"
echo "early_ns = $&early_ns"
echo each strobe delay: $&delays
echo each strobe fall: $&falls
echo each gap: $&gaps
echo each early lead: $&leads
rusage time
.endc
.end

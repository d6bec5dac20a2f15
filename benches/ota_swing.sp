ota_swing bench: OTA output swing with 70 dB of differential gain
* ----------------------------------------------------------------
* ota_swing.sp : output swing of the OTA with 70 dB of gain
* ----------------------------------------------------------------

* The differential output is held at each target by a unit-gain servo
* on the input, filtered through 1 MH and 1 F so that it is open at
* 10 Hz. The gain at a point is the ratio of output to input in a
* one-point AC run there, since a derivative of a DC sweep is lost in
* the solver's tolerances at over 80 dB.

.param target = 0

* ---------------------------------------------------------------- supply and references
vsup    vdd    0      {vdd}
vvcm    vcm    0      0.55
ibias   0      ibias  5u
ribias  ibias  0      10meg

* ---------------------------------------------------------------- full bias, CMFB at P2
vbs1    bs1    0      {vdd}
vbs0    bs0    0      {vdd}
vp1     p1     0      0
vp1b    p1b    0      {vdd}
vp2     p2     0      {vdd}
vp2b    p2b    0      0

* ---------------------------------------------------------------- bias and amplifier
xbias   vdd 0 ibias vbp vbpc vbn vbnc vcmi bias
xota    vdd 0 inp inn outp outn vcm vbp vbpc vbn vbnc bs1 bs0 p1 p1b p2 p2b vcs vctrl ota

* ---------------------------------------------------------------- differential servo
bservo  servo  0      v = {target} - (v(outp) - v(outn))
lservo  servo  hold   1e6
cservo  hold   0      1
vac     drive  hold   dc 0 ac 1
einp    inp    vcmi   drive 0  0.5
einn    inn    vcmi   drive 0 -0.5

* ---------------------------------------------------------------- common-mode servo
* The switched-capacitor CMFB has no DC path, so VCTRL follows its DC
* law here, VBN plus the output common mode's error.
bcm     vctrl  0      v = v(vbn) + (v(outp) + v(outn))/2 - v(vcm)

* ---------------------------------------------------------------- operating point guesses
* The servoed operating points converge with Sparse 1.3 but not with the
* KLU solver that the converter benches take from the configuration.
.option sparse
.nodeset v(outp)={0.55 + target/2} v(outn)={0.55 - target/2}
.nodeset v(xota.xp)={vdd - 0.5} v(xota.xn)={vdd - 0.5}

.control
set num_threads=1

* ---------------------------------------------------------------- targets
let first  = -1.00
let step   = 0.04
let points = 51
let targets = first + step*vector(points)
let outp_v  = vector(points)
let outn_v  = vector(points)
let gain_db = vector(points)

* ---------------------------------------------------------------- sweep
* Every op starts afresh from the nodesets. A failed one leaves its
* vectors empty rather than stopping the run, and length() of an empty
* vector compares false both ways, so only a length above 0 is trusted.
* When gmin and source stepping both fail, ngspice takes the end of a
* 10 us transient instead, where the servo has not moved. Only a true DC
* solution has no voltage across lservo, so that is checked too.
let index = 0
while index < points
  let target_v = targets[index]
  alterparam target = $&target_v
  reset
  destroy all

  op
  let solved = 0
  if length(v(outp)) > 0
    let solved = 1
  end
  if solved = 0
    echo "Error: no operating point at a target of $&target_v V"
    quit 1
  end
  let unsettled = abs(v(servo) - v(hold))
  if unsettled > 1e-6
    echo "Error: the operating point at a target of $&target_v V is not a DC solution"
    quit 1
  end
  let outp_v[index] = v(outp)
  let outn_v[index] = v(outn)

  ac lin 1 10 10
  let solved = 0
  if length(v(outp)) > 0
    let solved = 1
  end
  if solved = 0
    echo "Error: no AC solution at a target of $&target_v V"
    quit 1
  end
  let gain_db[index] = db(abs(v(outp) - v(outn)) / abs(v(inp) - v(inn)))

  let index = index + 1
end

* ---------------------------------------------------------------- table
echo "target_v outp_v outn_v gain_db" > swing.dat
let index = 0
while index < points
  let target_v = targets[index]
  let outp_row = outp_v[index]
  let outn_row = outn_v[index]
  let gain_row = gain_db[index]
  echo "$&target_v $&outp_row $&outn_row $&gain_row" >> swing.dat
  let index = index + 1
end
.endc

.end

* run nk kernels and judge each output against its ideal, 250 ns after valid rises
.control
set num_threads=1
save outp outn valid
tran 5n $&tstop uic
let vd = v(outp) - v(outn)
let ideal = vector(6)
let ideal[0] = ideal0
let ideal[1] = ideal1
let ideal[2] = ideal2
let ideal[3] = ideal3
let ideal[4] = ideal4
let ideal[5] = ideal5
let worst = 0
let missing = 0
let k = 0
while k < kernels
  let edge = k + 1
  let tvalid = -1
  meas tran tvalid when v(valid)=0.5 rise=$&edge
  let out = 1e9
  if tvalid > 0
    let tsample = tvalid + 250n
    meas tran out find vd at=$&tsample
  end
  if out > 1e8
    let missing = missing + 1
  else
    let out_mv = out * 1000
    let ideal_mv = ideal[k] * 1000
    echo "out_mv = $&out_mv"
    echo "ideal_mv = $&ideal_mv"
    let miss = abs(out_mv - ideal_mv)
    if miss > worst
      let worst = miss
    end
  end
  let k = k + 1
end
if missing > 0
  echo "no output measured for $&missing of the kernels, so no error is given"
else
  echo "error_mv = $&worst"
end
.endc

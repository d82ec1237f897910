* run nk test-mode kernels and count the pass bits that disagree with the ideal output, 280 ns after valid rises
.control
set num_threads=1
save outp outn valid pass
tran 5n $&tstop uic
let ideal = vector(6)
let ideal[0] = ideal0
let ideal[1] = ideal1
let ideal[2] = ideal2
let ideal[3] = ideal3
let ideal[4] = ideal4
let ideal[5] = ideal5
let limit = vector(6)
let limit[0] = threshold0
let limit[1] = threshold1
let limit[2] = threshold2
let limit[3] = threshold3
let limit[4] = threshold4
let limit[5] = threshold5
let wrong = 0
let missing = 0
let k = 0
while k < kernels
  let edge = k + 1
  let tvalid = -1
  meas tran tvalid when v(valid)=0.5 rise=$&edge
  let bit = -1
  if tvalid > 0
    let tsample = tvalid + 280n
    meas tran bit find v(pass) at=$&tsample
  end
  if bit < 0
    let missing = missing + 1
  else
    let decided = 0
    if bit > supply / 2
      let decided = 1
    end
    let expected = 0
    if ideal[k] > limit[k]
      let expected = 1
    end
    echo "pass_bit = $&decided"
    if decided <> expected
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end
if missing > 0
  echo "no pass bit measured for $&missing of the kernels, so no error count is given"
else
  echo "errors = $&wrong"
end
.endc

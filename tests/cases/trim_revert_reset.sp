* trim code stepped with alterparam and reset after option temp=27
.temp TEMPERATURE
.param extra=0
i1 0 n dc 1m
i2 0 n dc {extra}
r1 n 0 1k tc1=3e-3
.control
setplot const
let code = 0
let chosen = 0
let best = 1
while code < 8
  let extra = code*50e-6
  option temp=27
  alterparam extra = $&extra
  reset
  op
  if abs(v(n) - 1.2) < best
    let best = abs(v(n) - 1.2)
    let chosen = code
  end
  let code = code + 1
end
echo "chosen = $&chosen"
.endc
.end

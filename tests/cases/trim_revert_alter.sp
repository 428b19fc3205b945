* trim code stepped with alter at 27 C
.temp TEMPERATURE
i1 0 n dc 1m
i2 0 n dc 0
r1 n 0 1k tc1=3e-3
.control
setplot const
let code = 0
let chosen = 0
let best = 1
while code < 8
  let extra = code*50e-6
  alter i2 dc = $&extra
  option temp=27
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

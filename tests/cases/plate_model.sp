hall plate model held in each spin phase
.include ../../bench/hall_plate.sp
.param vdd=1.8

* plate k biased from terminal k to the opposite one, sense pair floating
vh h 0 {hall}
xplate1 a1 a2 a3 a4 h 0 hall_plate
xplate2 b1 b2 b3 b4 h 0 hall_plate
xplate3 c1 c2 c3 c4 h 0 hall_plate
xplate4 d1 d2 d3 d4 h 0 hall_plate
ibias1 0 a1 0.5m
vret1 a3 0 0
ibias2 0 b2 0.5m
vret2 b4 0 0
ibias3 0 c3 0.5m
vret3 c1 0 0
ibias4 0 d4 0.5m
vret4 d2 0 0

.control
set num_threads=1
foreach value 0 1.5m
  alterparam hall = $value
  reset
  op
  let phase1 = v(a2) - v(a4)
  let phase2 = v(b3) - v(b1)
  let phase3 = v(c4) - v(c2)
  let phase4 = v(d1) - v(d3)
  echo "hall = $value"
  print phase1 phase2 phase3 phase4
end
.endc
.param hall=0
.end

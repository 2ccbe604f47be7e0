* Runner test: RC step, one crossing level a point
Vstep a 0 pwl(0 0 10p 0 20p 0.7)
R1 a b 1k
C1 b 0 10f

.control
compose level_v values {{LEVELS}}
echo RES_START
foreach k {{INDICES}}
  let level_now = level_v[$k]
  tran 0.1p 200p
  meas tran d trig v(a) val=0.35 rise=1 targ v(b) val=$&level_now rise=1
  echo "RES k=$k d=$&d"
  destroy all
end
.endc
.end

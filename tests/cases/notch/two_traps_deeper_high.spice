two LC traps, the deeper one at the higher frequency
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 p1 0 dc 0 ac 0 portnum 2 z0 50
Rlow p1 alow 4
Llow alow blow 2.8n
Clow blow 0 0.56p
Rhigh p1 ahigh 1
Lhigh ahigh bhigh 2.8n
Chigh bhigh 0 0.22p
.control
sp lin 501 3g 8g
let s21db = db(s_2_1)
set wr_singlescale
set wr_vecnames=false
wrdata s21.txt s21db
.endc
.end

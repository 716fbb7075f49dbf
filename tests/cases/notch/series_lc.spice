series LC trap between two 50 ohm ports
Vp1 p1 0 dc 0 ac 1 portnum 1 z0 50
Vp2 p1 0 dc 0 ac 0 portnum 2 z0 50
R1 p1 a 1
L1 a b 2.8n
C1 b 0 0.288p
.control
sp lin 101 5.5g 5.7g
let s21db = db(s_2_1)
set wr_singlescale
set wr_vecnames=false
wrdata s21.txt s21db
.endc
.end

* geometry, lengths in metres
.func ind2_dout(w,s,d,n) {d + 2*n*w + 2*(n-1)*s}
.func ind2_length(w,s,d,n) {3.3137085*(n*(d + w) + n*(n - 1)*(w + s))}
.func ind2_area(w,s,d,n) {w*ind2_length(w,s,d,n)}

* inductance, Mohan's current sheet for the octagon
.func ind2_davg(w,s,d,n) {(ind2_dout(w,s,d,n) + d)/2}
.func ind2_fill(w,s,d,n) {(ind2_dout(w,s,d,n) - d)/(ind2_dout(w,s,d,n) + d)}
.func ind2_l(w,s,d,n) {1.25663706e-6*n*n*ind2_davg(w,s,d,n)*1.07/2
+ *(ln(2.29/ind2_fill(w,s,d,n)) + 0.19*ind2_fill(w,s,d,n)*ind2_fill(w,s,d,n))}

* series resistance at 27 C and the skin ladder's inductance scale
.func ind2_rdc(w,s,d,n) {0.011*ind2_length(w,s,d,n)/w}
.func ind2_lint(w,s,d,n) {1.25663706e-6*3e-6*ind2_length(w,s,d,n)/w}

* capacitance across the leads
* The sidewall coupling of two TopMetal2 lines is a fit to FastCap2 solves of
* four parallel lines over the kit's stack (tables/fastcap_sidewall.csv),
* (682 + 48.6 ln w)/(s + 2.02)^1.425 aF/um with w and s in um.
.func ind2_sidewall(w,s) {1e-12*(682 + 48.6*ln(w*1e6))/pwr(s*1e6 + 2.02, 1.425)}
.func ind2_sum2(m) {m*(m + 1)*(2*m + 1)/6}
.func ind2_sum3(m) {m*m*(m + 1)*(m + 1)/4}
.func ind2_sum4(m) {m*(m + 1)*(2*m + 1)*(3*m*m + 3*m - 1)/30}
.func ind2_sum5(m) {m*m*(m + 1)*(m + 1)*(2*m*m + 2*m - 1)/12}
.func ind2_gaps(w,s,d,n) {(d - s)*(d - s)*(d - s)*ind2_sum2(n - 1)
+ + 4*(d - s)*(d - s)*(w + s)*ind2_sum3(n - 1)
+ + 5*(d - s)*(w + s)*(w + s)*ind2_sum4(n - 1)
+ + 2*(w + s)*(w + s)*(w + s)*ind2_sum5(n - 1)}
.func ind2_crossings(w,s,d,n) {(d - s)*(d - s)*ind2_sum2(n - 1)
+ + 2*(d - s)*(w + s)*ind2_sum3(n - 1)
+ + (w + s)*(w + s)*ind2_sum4(n - 1)}
.func ind2_cs(w,s,d,n) {(ind2_sidewall(w,s)*3.3137085*ind2_gaps(w,s,d,n) + w*w*12.965e-6*ind2_crossings(w,s,d,n))
+ /((n*(d + w + (n - 1)*(w + s)))*(n*(d + w + (n - 1)*(w + s))))
+ + ind2_sidewall(w,s)*w}

* substrate branch of each lead
.func ind2_cox(w,s,d,n) {0.5*(3.233e-6*0.82842712*(ind2_dout(w,s,d,n)*ind2_dout(w,s,d,n) - d*d)
+ + 31.175e-12*3.3137085*(ind2_dout(w,s,d,n) + d))}
.func ind2_rsub(w,s,d,n) {0.5/(2*0.51351718*ind2_dout(w,s,d,n))}
.func ind2_csub(w,s,d,n) {2*1.0536484e-10*0.51351718*ind2_dout(w,s,d,n)}

.subckt inductor2 LA LB SUB w=6e-6 s=2.1e-6 d=120e-6 nr_r=2 sub=1
L0 LA n1 {ind2_l(w,s,d,nr_r)}
R0 n1 n2 {ind2_rdc(w,s,d,nr_r)} tc1=3.8e-3

* skin ladder
* Each section is R parallel L with its corner at c times ft = 4 Rsh/(pi mu0 t),
* the frequency at which the skin depth is half the thickness, 3.7 GHz at
* 27 C. The weights were fitted by least squares to x/(1 - exp(-x)),
* x = t/(2 delta), from ft/4 to 20 ft. Scaling every R by tc1 and keeping every
* L scales ft with the resistivity, as skin effect does.
R1 n2 n3 {0.2975*ind2_rdc(w,s,d,nr_r)} tc1=3.8e-3
L1 n2 n3 {0.2975/(8*0.15)*ind2_lint(w,s,d,nr_r)}
R2 n3 n4 {0.3431*ind2_rdc(w,s,d,nr_r)} tc1=3.8e-3
L2 n3 n4 {0.3431/(8*0.75)*ind2_lint(w,s,d,nr_r)}
R3 n4 n5 {1.005*ind2_rdc(w,s,d,nr_r)} tc1=3.8e-3
L3 n4 n5 {1.005/(8*3.75)*ind2_lint(w,s,d,nr_r)}
R4 n5 LB {3.5293*ind2_rdc(w,s,d,nr_r)} tc1=3.8e-3
L4 n5 LB {3.5293/(8*18.75)*ind2_lint(w,s,d,nr_r)}

Cs LA LB {ind2_cs(w,s,d,nr_r)}

* substrate branches
* sub=0 leaves them out because the project's extraction writes them as
* explicit elements from the same functions.
.if (sub != 0)
Coxa LA na {ind2_cox(w,s,d,nr_r)}
Rsuba na SUB {ind2_rsub(w,s,d,nr_r)}
Csuba na SUB {ind2_csub(w,s,d,nr_r)}
Coxb LB nb {ind2_cox(w,s,d,nr_r)}
Rsubb nb SUB {ind2_rsub(w,s,d,nr_r)}
Csubb nb SUB {ind2_csub(w,s,d,nr_r)}
.endif
.ends inductor2

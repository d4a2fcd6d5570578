* search2.inc: the bench's two interleaved trip-point searches (benches/offset.sp, calhalf.sp).
* Bench stimulus only: ideal sources and integrators, none in the IP.
* Every read is a decision of one of two successive-approximation searches, chosen by the decision
* before it: search A takes the reads that follow a decision of 1 (the previous input lay above
* the trip point: A approaches from above), search B those that follow a 0 (from below). Each has
* its own value (vda, vdb, V) and its own count (na, nb: reads that fell to it); its n-th decision
* moves its value against Q by s1 / 2^(n-1) (Q = 1: the trip point lies below), nd decisions
* each, so its range is about +-2 s1 and its last step s1 / 2^(nd-1). A search that has its nd
* decisions hands the next read that falls to it to the other: -pre after a 1 (must decide 0),
* +pre after a 0 (must decide 1).
* Q is read in three windows of CLK low that the deck places just before each CLK rise (the
* decision has settled there): w1 the values move by Q, w2 the counts step, w3 the mode m (1: the
* next read is A's) takes Q. Each window is 1 in its plateau with 10 ps edges, 0.08 ns of area
* (0.07 ns plateau): the integrators' currents divide by that. en (0/1) gates the values and the
* counts (the mode always follows Q).
* Ports: Q EN W1 W2 W3 (inputs); VX (the read's input, V: the deck applies it) M VDA VDB NA NB
* (state, for the deck's checks).
.subckt search2 Q EN W1 W2 W3 VX M VDA VDB NA NB vhalf=0.9 s1=20m nd=10 pre=48m
* decision: 1 if Q is above half supply
Bdq dq 0 V = v(Q) > {vhalf} ? 1 : 0
* input of the next read: the value of the search whose turn it is, or the hand-over read
Bx VX 0 V = v(M) > 0.5 ? (v(NA) < {nd - 0.5} ? v(VDA) : {-pre}) : (v(NB) < {nd - 0.5} ? v(VDB) : {pre})
* search A moves while M = 1 and NA < nd, by s1 halved at each of its decisions
Bia 0 VDA I = 1e-12*v(W1)*v(EN)*(v(M) > 0.5 ? 1 : 0)*(v(NA) < {nd - 0.5} ? 1 : 0)*(1 - 2*v(dq))*{s1}*pow(0.5, floor(v(NA) + 0.5))/0.08e-9
Cia VDA 0 1p
Ria VDA 0 1e15
Bca 0 NA I = 1e-12*v(W2)*v(EN)*(v(M) > 0.5 ? 1 : 0)/0.08e-9
Cca NA 0 1p
Rca NA 0 1e15
* search B moves while M = 0 and NB < nd
Bib 0 VDB I = 1e-12*v(W1)*v(EN)*(v(M) > 0.5 ? 0 : 1)*(v(NB) < {nd - 0.5} ? 1 : 0)*(1 - 2*v(dq))*{s1}*pow(0.5, floor(v(NB) + 0.5))/0.08e-9
Cib VDB 0 1p
Rib VDB 0 1e15
Bcb 0 NB I = 1e-12*v(W2)*v(EN)*(v(M) > 0.5 ? 0 : 1)/0.08e-9
Ccb NB 0 1p
Rcb NB 0 1e15
* mode: follows the decision in w3 (tau 10 ps); 0 at the start (the first read is B's)
Bm 0 M I = 0.1*(v(dq) - v(M))*v(W3)
Cm M 0 1p
Rm M 0 1e15
.ends search2

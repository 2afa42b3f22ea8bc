* phase_gen clock phases

* invert
* Every logic PMOS has L = 0.25 because an off pfet_01v8 leaks 52 nA/um at L = 0.15 and
* 5 pA/um at L = 0.25 at ff_hot, and about half of these gates hold VDD across the PMOS in power-down.
.subckt phase_gen_inv a y vdd vss wn=0.5 wp=1.5 lenn=0.15 lenp=0.25
xn y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l={lenn} as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={lenp} as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}
.ends

* combine two inputs
.subckt phase_gen_nor2 a b y vdd vss wn=0.5 wp=3
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}
xpb y b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}
.ends

* combine three inputs
.subckt phase_gen_nor3 a b c y vdd vss wn=0.5 wp=4
xna y a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
xnb y b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
xnc y c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 as={0.29*wn} ad={0.29*wn} ps={2*wn+0.58} pd={2*wn+0.58}
xpa mid1 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}
xpb mid2 b mid1 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}
xpc y c mid2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.25 as={0.29*wp} ad={0.29*wp} ps={2*wp+0.58} pd={2*wp+0.58}
.ends

* delay by four long-channel inverters
* The channel length sets the delay with no capacitor, so it tracks the logic over the corners.
* L = 1 gives about 2 ns at tt, L = 1.2 about 3 ns.
.subckt phase_gen_delay a y vdd vss len=1
x1 a n1 vdd vss phase_gen_inv wn=0.42 wp=0.84 lenn={len} lenp={len}
x2 n1 n2 vdd vss phase_gen_inv wn=0.42 wp=0.84 lenn={len} lenp={len}
x3 n2 n3 vdd vss phase_gen_inv wn=0.42 wp=0.84 lenn={len} lenp={len}
x4 n3 y vdd vss phase_gen_inv wn=0.42 wp=0.84 lenn={len} lenp={len}
.ends

* generate two non-overlapping phases and an early phase one
* A high gate1 holds ph1 off and a high gate2 holds ph2 off, so a second generator can be interlocked.
.subckt phase_gen_nonoverlap vdd vss in in_b gate1 gate2 ph1e ph1e_b ph1 ph1_b ph2 ph2_b fb1 fb2

* set each phase once the other has fallen
* p 4/0.25: three PMOS in series still drive the next three gates in about 0.3 ns at tt
xs1 in_b fb2 gate1 x1 vdd vss phase_gen_nor3 wn=0.5 wp=4
xs2 in fb1 gate2 x2 vdd vss phase_gen_nor3 wn=0.5 wp=4

* drive the early phase
* The grounded NOR input gives ph1e the rising edge of ph1.
* drivers n 2/0.15, p 5/0.25: under 1.5 ns edges on 150 fF at ss_cold
xe x1 vss e_b vdd vss phase_gen_nor2 wn=0.7 wp=3
xed e_b ph1e vdd vss phase_gen_inv wn=2 wp=5
xem e_b e vdd vss phase_gen_inv wn=0.5 wp=1.25
xebd e ph1e_b vdd vss phase_gen_inv wn=2 wp=5

* drive phase one, falling one delay after the early phase
xgap x1 x1d vdd vss phase_gen_delay len=1
xl x1 x1d l_b vdd vss phase_gen_nor2 wn=0.7 wp=3
xld l_b ph1 vdd vss phase_gen_inv wn=2 wp=5
xlm l_b l vdd vss phase_gen_inv wn=0.5 wp=1.25
xlbd l ph1_b vdd vss phase_gen_inv wn=2 wp=5

* drive phase two
xh x2 vss h_b vdd vss phase_gen_nor2 wn=0.7 wp=3
xhd h_b ph2 vdd vss phase_gen_inv wn=2 wp=5
xhm h_b h vdd vss phase_gen_inv wn=0.5 wp=1.25
xhbd h ph2_b vdd vss phase_gen_inv wn=2 wp=5

* feed back the driven lines through the non-overlap delay
xd1 ph1 fb1 vdd vss phase_gen_delay len=1.2
xd2 ph2 fb2 vdd vss phase_gen_delay len=1.2
.ends

* The buffered power-down output is named pd_buf because SPICE does not tell PD from pd.
.subckt phase_gen VDD VSS CLK PD force preset enable_b enable_c clk_buf pd_buf pd_b p1 p1_b p1e p1e_b
+ p2 p2_b q1 q1_b q2 q2_b pre pre_b q1b q1b_b q1c q1c_b tieb tieb_b tiec tiec_b

* buffer the clock pin
* clk_buf n 1/0.15, p 2.5/0.25: a few flip-flop clock pins and the route
xck1 CLK ck_b VDD VSS phase_gen_inv wn=0.5 wp=1.25
xck2 ck_b ck VDD VSS phase_gen_inv wn=0.7 wp=1.75
xckd ck_b clk_buf VDD VSS phase_gen_inv wn=1 wp=2.5

* merge force into the p side
* The q side passes through a matching NOR with a grounded input, so q1 and p1 keep one delay.
xpo ck force a_b VDD VSS phase_gen_nor2 wn=0.5 wp=2
xpi a_b a VDD VSS phase_gen_inv wn=0.5 wp=1.25
xqo ck VSS b_b VDD VSS phase_gen_nor2 wn=0.5 wp=2
xqi b_b b VDD VSS phase_gen_inv wn=0.5 wp=1.25

* interlock the two generators
* p2 waits for q1 to fall as well as p1, and q1 waits for p2 as well as q2. While force is high,
* p2 stays low, so q1 and q2 follow CLK alone.
xgp VDD VSS a a_b VSS fbq1 p1e p1e_b p1 p1_b p2 p2_b fbp1 fbp2 phase_gen_nonoverlap
xgq VDD VSS b b_b fbp2 VSS q1e q1e_b q1 q1_b q2 q2_b fbq1 fbq2 phase_gen_nonoverlap

* buffer the power-down pin
* pd_buf and pd_b n 1/0.15, p 2.5/0.25: about 150 fF of PD gates and route in a few ns
xpd1 PD pd_n VDD VSS phase_gen_inv wn=0.5 wp=1.25
xpd2 pd_n pd_p VDD VSS phase_gen_inv wn=0.5 wp=1.25
xpdd pd_n pd_buf VDD VSS phase_gen_inv wn=1 wp=2.5
xpdbd pd_p pd_b VDD VSS phase_gen_inv wn=1 wp=2.5

* buffer preset, held through the whole forced reset
* pre also follows force, so the OTA sits in its preset state from power-down on and every
* common-mode node reaches the last forced period already at its final charge. A preset that
* starts from unregulated outputs moves vo1 by up to 0.9 V and kicks the bias lines through
* the level-shift refresh, and they take longer than a fast preset to recover. The NOR is
* sized like xpo.
xpr1 preset force pre_n VDD VSS phase_gen_nor2 wn=0.5 wp=2
xpr2 pre_n pre_p VDD VSS phase_gen_inv wn=0.5 wp=1.25
xprd pre_n pre VDD VSS phase_gen_inv wn=1 wp=2.5
xprbd pre_p pre_b VDD VSS phase_gen_inv wn=1 wp=2.5

* gate q1 with the group enables
* The enables change only at a rising CLK edge, a few ns before q1 rises, so a gated q1 is
* never cut short. The NOR of q1_b and the inverted enable adds one gate to both edges of q1b
* and q1c, so q1c falls about 1 ns after q1 and still well ahead of p2.
xtb enable_b tieb VDD VSS phase_gen_inv wn=0.5 wp=1.25
xtbd tieb tieb_b VDD VSS phase_gen_inv wn=0.5 wp=1.25
xtc enable_c tiec VDD VSS phase_gen_inv wn=0.5 wp=1.25
xtcd tiec tiec_b VDD VSS phase_gen_inv wn=0.5 wp=1.25
xgb q1_b tieb gb VDD VSS phase_gen_nor2 wn=0.5 wp=2
xgbm gb gb_n VDD VSS phase_gen_inv wn=0.5 wp=1.25
xgbd gb_n q1b VDD VSS phase_gen_inv wn=1 wp=2.5
xgbbd gb q1b_b VDD VSS phase_gen_inv wn=1 wp=2.5
xgc q1_b tiec gc VDD VSS phase_gen_nor2 wn=0.5 wp=2
xgcm gc gc_n VDD VSS phase_gen_inv wn=0.5 wp=1.25
xgcd gc_n q1c VDD VSS phase_gen_inv wn=1 wp=2.5
xgcbd gc q1c_b VDD VSS phase_gen_inv wn=1 wp=2.5

* estimate the wire loads of the lines that leave the block
cw_clk_buf clk_buf VSS 20f
cw_pd pd_buf VSS 40f
cw_pd_b pd_b VSS 40f
cw_p1 p1 VSS 40f
cw_p1_b p1_b VSS 40f
cw_p1e p1e VSS 40f
cw_p1e_b p1e_b VSS 40f
cw_p2 p2 VSS 40f
cw_p2_b p2_b VSS 40f
cw_q1 q1 VSS 40f
cw_q1_b q1_b VSS 40f
cw_q2 q2 VSS 40f
cw_q2_b q2_b VSS 40f
cw_pre pre VSS 40f
cw_pre_b pre_b VSS 40f
cw_q1b q1b VSS 40f
cw_q1b_b q1b_b VSS 40f
cw_q1c q1c VSS 40f
cw_q1c_b q1c_b VSS 40f
cw_tieb tieb VSS 20f
cw_tieb_b tieb_b VSS 20f
cw_tiec tiec VSS 20f
cw_tiec_b tiec_b VSS 20f
.ends phase_gen

.subckt tspc_div vdd vss rstb inp inn fcnt out

* junctions: each device's source and drain from one geometry, every fin 27 nm wide (the fin
* pitch) by 34 nm of diffusion (the 54 nm gate pitch less the 20 nm gate), perimeter all round
.param fin_pitch=27n diff_len=34n
.func jarea(n) {n*fin_pitch*diff_len}
.func jperim(n) {2*(n*fin_pitch+diff_len)}

* cml to cmos, one self-biased inverter pair a side
Ccp inp gp {2f*cap_scale} $ passes about 0.8 of the i swing to the gate on a full edge (0.6 small-signal at the threshold), blocks the cml common mode
Rbp gp ap {1meg*res_scale} $ holds the gate at the inverter threshold, corner well under 2.5 ghz
N1pn ap gp vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ gain stage, small so the coupling cap stays the larger
N1pp ap gp vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ matches n1pn
N2pn bp ap vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ second gain stage, reaches the rails
N2pp bp ap vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ matches n2pn
Ccn inn gn {2f*cap_scale} $ same as ccp so i and ib see one load
Rbn gn an {1meg*res_scale} $ same as rbp
N1nn an gn vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same as n1pn
N1np an gn vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same as n1pp
N2nn bn an vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same as n2pn
N2np bn an vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ same as n2pp

* cross-coupled keeper squares the two sides
Nxpn bn bp vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ weak against the nfin=2 stage it shares a node with
Nxpp bn bp vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ matches nxpn
Nxnn bp bn vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same as nxpn
Nxnp bp bn vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ same as nxpp

* reset release latch, transparent while bp is high
Nlcn cp bp vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ latch clock complement, light on bp
Nlcp cp bp vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ matches nlcn
Nl1p1 l1 rstb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ data input, slow path
Nl1p2 lb cp l1 vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ clocked, on while bp is high
Nl1n2 lb bp l2 vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ clocked, on while bp is high
Nl1n1 l2 rstb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ data input
Nl2n lq lb vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ latch output, latched rstb
Nl2p lq lb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ matches nl2n
Nl3p1 l3 lq vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ feedback, holds lb while bp is low
Nl3p2 lb bp l3 vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ clocked, on while bp is low
Nl3n2 lb cp l4 vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ clocked, on while bp is low
Nl3n1 l4 lq vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ feedback

* hold asserts at once on rstb and releases only through the latch
Nhp1 hold rstb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ nand of rstb and latched rstb
Nhp2 hold lq vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ nand pull-up
Nhn1 hold rstb h1 vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ nand stack
Nhn2 h1 lq vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ nand stack
Nhbn holdb hold vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives the pmos reset gates
Nhbp holdb hold vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ matches nhbn

* clock gate, clk1 = nor(bp, hold)
Ngp1 g1 hold vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ series pull-up, sized for the 3.5 ghz rising edge
Ngp2 clk1 bp g1 vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ series pull-up, clock input next to the output
Ngn1 clk1 bp vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ clock pull-down
Ngn2 clk1 hold vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ holds clk1 low in reset

* first tspc divide-by-2, d1 is its own data and qb
Na1p1 a1p d1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 1 data
Na1p2 a1 clk1 a1p vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 1 clock, open while clk1 is low
Na1n a1 d1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 1 pull-down, alone so it can be small
Nb1p b1 clk1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 2 precharge
Nb1n1 b1 a1 b1n vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 2 evaluate, fast so stage 3 sees b1 fall early
Nb1n2 b1n clk1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 2 clock foot
Nd1p d1 b1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 3 pull-up
Nd1n1 d1 clk1 d1n vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 3 clock
Nd1n2 d1n b1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 3 data
Nr1 d1 holdb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ reset, d1 high so fcnt is low

* fcnt output and internal 1.5 ghz clock, split so the port load stays off the divider
Nfn fcnt d1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ drives the counter input and its wire
Nfp fcnt d1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ matches nfn
Nk2n clk2 d1 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ clock of the second divide-by-2
Nk2p clk2 d1 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ matches nk2n

* second tspc divide-by-2
Na2p1 a2p d2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 1 data, half the first divider at half the rate
Na2p2 a2 clk2 a2p vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 1 clock
Na2n a2 d2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 1 pull-down
Nb2p b2 clk2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 2 precharge
Nb2n1 b2 a2 b2n vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 2 evaluate
Nb2n2 b2n clk2 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 2 clock foot
Nd2p d2 b2 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 3 pull-up
Nd2n1 d2 clk2 d2n vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 3 clock
Nd2n2 d2n b2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 3 data
Nr2 d2 holdb vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ reset, d2 high so clk3 is low
Nc3n clk3 d2 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ 750 mhz clock to three flip-flops
Nc3p clk3 d2 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ matches nc3n

* e-tspc divide-by-3, nor of q1 and q2 merged into the first stage of q1
Na3p1 a3p q1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ nor pull-up
Na3p2 a3q q2 a3p vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ nor pull-up
Na3p3 a3 clk3 a3q vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 1 clock
Na3n1 a3 q1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ nor pull-down
Na3n2 a3 q2 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ nor pull-down
Nb3p b3 clk3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 2 precharge
Nb3n1 b3 a3 b3n vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 2 evaluate
Nb3n2 b3n clk3 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 2 clock foot
Nq1p q1 b3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 3 pull-up, sets the out rising edge
Nq1n1 q1 clk3 q1n vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 3 clock
Nq1n2 q1n b3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 3 data
Nr3 q1 hold vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ reset, q1 low
Nq1bn q1b q1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ q1 complement for q2 and the output gate
Nq1bp q1b q1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ matches nq1bn

* q2 follows q1 one clk3 cycle later
Na4p1 a4p q1b vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 1 data, q1b so that q2 comes out true
Na4p2 a4 clk3 a4p vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 1 clock
Na4n a4 q1b vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 1 pull-down
Nb4p b4 clk3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 2 precharge
Nb4n1 b4 a4 b4n vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 2 evaluate
Nb4n2 b4n clk3 vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 2 clock foot
Nq2p q2 b4 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 3 pull-up
Nq2n1 q2 clk3 q2n vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 3 clock
Nq2n2 q2n b4 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 3 data
Nr4 q2 hold vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ reset, q2 low

* q1 retimed on the falling edge of clk3, complement style tspc
Na5n1 a5n q1 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 1 data
Na5n2 a5 clk3 a5n vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 1 clock, open while clk3 is high
Na5p a5 q1 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 1 pull-up
Nb5n b5 clk3 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 2 predischarge
Nb5p1 b5p clk3 vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 2 clock head
Nb5p2 b5 a5 b5p vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ stage 2 evaluate
Nr5p1 r5p clk3 vdd vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 3 clock head
Nr5p2 r1b b5 r5p vdd pmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 3 data
Nr5n r1b b5 vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ stage 3 pull-down, sets the out falling edge
Nr6 b5 hold vss vss nmos_lvt l=20n nfin=1 asej={jarea(1)} adej={jarea(1)} psej={jperim(1)} pdej={jperim(1)} $ reset, b5 low so r1b is driven high

* out = q1 or retimed q1, high for 1.5 of 3 clk3 cycles
Nop1 nd q1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ nand pull-up, drives the output buffer
Nop2 nd r1b vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ nand pull-up
Non1 nd q1b o1 vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ nand stack
Non2 o1 r1b vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ nand stack

* output buffer: the nand alone gave the detector a 20 ps rising edge at ss, whose
* sampling point sat over 6 ps from the vdd/2 crossing (lock bench check at ss)
Nu1n ob nd vss vss nmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ light load on the nand
Nu1p ob nd vdd vdd pmos_lvt l=20n nfin=2 asej={jarea(2)} adej={jarea(2)} psej={jperim(2)} pdej={jperim(2)} $ matches nu1n
Nu2n out ob vss vss nmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ drives the detector input and its wire
Nu2p out ob vdd vdd pmos_lvt l=20n nfin=4 asej={jarea(4)} adej={jarea(4)} psej={jperim(4)} pdej={jperim(4)} $ matches nu2n
* wire loads
Cw_nd nd vss {0.15f*wire_scale*cap_scale}
Cw_ob ob vss {0.15f*wire_scale*cap_scale}
Cw_gp gp vss {0.15f*wire_scale*cap_scale}
Cw_ap ap vss {0.15f*wire_scale*cap_scale}
Cw_bp bp vss {0.15f*wire_scale*cap_scale}
Cw_gn gn vss {0.15f*wire_scale*cap_scale}
Cw_an an vss {0.15f*wire_scale*cap_scale}
Cw_bn bn vss {0.15f*wire_scale*cap_scale}
Cw_cp cp vss {0.15f*wire_scale*cap_scale}
Cw_l1 l1 vss {0.15f*wire_scale*cap_scale}
Cw_l2 l2 vss {0.15f*wire_scale*cap_scale}
Cw_l3 l3 vss {0.15f*wire_scale*cap_scale}
Cw_l4 l4 vss {0.15f*wire_scale*cap_scale}
Cw_lb lb vss {0.15f*wire_scale*cap_scale}
Cw_lq lq vss {0.15f*wire_scale*cap_scale}
Cw_hold hold vss {0.15f*wire_scale*cap_scale}
Cw_h1 h1 vss {0.15f*wire_scale*cap_scale}
Cw_holdb holdb vss {0.15f*wire_scale*cap_scale}
Cw_g1 g1 vss {0.15f*wire_scale*cap_scale}
Cw_clk1 clk1 vss {0.15f*wire_scale*cap_scale}
Cw_a1p a1p vss {0.15f*wire_scale*cap_scale}
Cw_a1 a1 vss {0.15f*wire_scale*cap_scale}
Cw_b1 b1 vss {0.15f*wire_scale*cap_scale}
Cw_b1n b1n vss {0.15f*wire_scale*cap_scale}
Cw_d1 d1 vss {0.15f*wire_scale*cap_scale}
Cw_d1n d1n vss {0.15f*wire_scale*cap_scale}
Cw_clk2 clk2 vss {0.15f*wire_scale*cap_scale}
Cw_a2p a2p vss {0.15f*wire_scale*cap_scale}
Cw_a2 a2 vss {0.15f*wire_scale*cap_scale}
Cw_b2 b2 vss {0.15f*wire_scale*cap_scale}
Cw_b2n b2n vss {0.15f*wire_scale*cap_scale}
Cw_d2 d2 vss {0.15f*wire_scale*cap_scale}
Cw_d2n d2n vss {0.15f*wire_scale*cap_scale}
Cw_clk3 clk3 vss {0.15f*wire_scale*cap_scale}
Cw_a3p a3p vss {0.15f*wire_scale*cap_scale}
Cw_a3q a3q vss {0.15f*wire_scale*cap_scale}
Cw_a3 a3 vss {0.15f*wire_scale*cap_scale}
Cw_b3 b3 vss {0.15f*wire_scale*cap_scale}
Cw_b3n b3n vss {0.15f*wire_scale*cap_scale}
Cw_q1 q1 vss {0.15f*wire_scale*cap_scale}
Cw_q1n q1n vss {0.15f*wire_scale*cap_scale}
Cw_q1b q1b vss {0.15f*wire_scale*cap_scale}
Cw_a4p a4p vss {0.15f*wire_scale*cap_scale}
Cw_a4 a4 vss {0.15f*wire_scale*cap_scale}
Cw_b4 b4 vss {0.15f*wire_scale*cap_scale}
Cw_b4n b4n vss {0.15f*wire_scale*cap_scale}
Cw_q2 q2 vss {0.15f*wire_scale*cap_scale}
Cw_q2n q2n vss {0.15f*wire_scale*cap_scale}
Cw_a5n a5n vss {0.15f*wire_scale*cap_scale}
Cw_a5 a5 vss {0.15f*wire_scale*cap_scale}
Cw_b5 b5 vss {0.15f*wire_scale*cap_scale}
Cw_b5p b5p vss {0.15f*wire_scale*cap_scale}
Cw_r5p r5p vss {0.15f*wire_scale*cap_scale}
Cw_r1b r1b vss {0.15f*wire_scale*cap_scale}
Cw_o1 o1 vss {0.15f*wire_scale*cap_scale}

.ends tspc_div

* resistive pair: rinput from each input to its bulk (input 3 of side A rinput times ratio3),
* rjunction from each source to its bulk in place of the junctions, cbulk on each bulk
.param rinput = 4.5G
.param ratio3 = 1
.param rjunction = 100G
.param cbulk = 1.5p
.subckt PAIR DA GA KA SA DB GB KB SB IA1 IA2 IA3 IB1 IB2 IB3 BA BB RING
RA1 IA1 BA {rinput}
RA2 IA2 BA {rinput}
RA3 IA3 BA {rinput * ratio3}
RJA SA BA {rjunction}
CA BA RING {cbulk}
RB1 IB1 BB {rinput}
RB2 IB2 BB {rinput}
RB3 IB3 BB {rinput}
RJB SB BB {rjunction}
CB BB RING {cbulk}
.ends
* the bench's copy of M7 as an open device, since these decks load no kit models
.subckt sky130_fd_pr__pfet_01v8_lvt d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends

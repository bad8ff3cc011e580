* ----------------------------------------------------------------------------
* dunlin_latch.spice  sampling preamplifier, clocked latch and SR hold
* ----------------------------------------------------------------------------

.subckt dunlin_latch inp inn clk q vdd vss

* preamplifier
xpre_tlb  ptail vss   ptm   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=12   ad=0.122 as=0.122 pd=1.42 ps=1.42 $ with xpre_tla about 0.45 uA at typical, half the power of one and a faster latch, since pp and pn sit lower
xpre_tla  ptm   vss   vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=12   ad=0.122 as=0.122 pd=1.42 ps=1.42 $ second of the series pair: the kit has no pfet_01v8 model bin for one 24 um gate at 0.42 um
xpre_inp  pn    inp   ptail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest lvt device, low load and kickback on the ring
xpre_inn  pp    inn   ptail vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ smallest lvt device, low load and kickback on the ring
xpre_ldp  pp    pp    vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps pp low enough for the pair at 0.3 V input
xpre_ldn  pn    pn    vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42 $ keeps pn low enough for the pair at 0.3 V input

* latch, regenerates while clk is low
xlat_tail ltail clk   vdd   vdd sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ resolve time at slow_cold
xlat_inp  an    pp    ltail vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ long against kickback into pp and pn, wide for resolve time
xlat_inn  ap    pn    ltail vdd sky130_fd_pr__pfet_01v8_lvt w=0.75 l=0.35 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ long against kickback into pp and pn, wide for resolve time
xlat_pup  op    on    ap    vdd sky130_fd_pr__pfet_01v8     w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ resolve time at slow_cold, as wide as the row
xlat_pun  on    op    an    vdd sky130_fd_pr__pfet_01v8     w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08 ps=2.08 $ resolve time at slow_cold, as wide as the row
xlat_pdp  op    on    vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt, regenerates from op near 0.5 V at slow_cold
xlat_pdn  on    op    vss   vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt, regenerates from on near 0.5 V at slow_cold

* reset while clk is high
xrst_ap   ap    clk   vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xrst_an   an    clk   vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xrst_op   op    clk   vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xrst_on   on    clk   vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* Buffer op and on before the SR hold. Driven directly, the NAND inputs load
* them by the held state and the latch favours a toggle by about 2 mV.
xbuf_pp   opb   op    vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xbuf_pn   opb   op    vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xbuf_np   onb   on    vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xbuf_nn   onb   on    vss   vss sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum

* SR hold, NAND pair
xsr_qpa   q     opb   vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsr_qpb   q     qb    vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsr_qna   q     opb   qx1   vss sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stacked pair, fall as fast as the rise
xsr_qnb   qx1   qb    vss   vss sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stacked pair, fall as fast as the rise
xsr_bpa   qb    onb   vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsr_bpb   qb    q     vdd   vdd sky130_fd_pr__pfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
xsr_bna   qb    onb   qx2   vss sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stacked pair, fall as fast as the rise
xsr_bnb   qx2   q     vss   vss sky130_fd_pr__nfet_01v8     w=0.64 l=0.15 ad=0.186 as=0.186 pd=1.86 ps=1.86 $ stacked pair, fall as fast as the rise

.ends dunlin_latch

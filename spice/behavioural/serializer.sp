* Serializer, behavioural development view

.subckt serializer d0 d1 d2 d3 d4 d5 d6 d7 clk200 clk400_t clk400_c clk800_t clk800_c out vdd vss
.model serializer_sw sw vt=0.9 vh=0.05 ron=50 roff=1e9

* capture word while clk200 is low, pass it on while high
s1_0 d0 hold1_0 vdd clk200 serializer_sw
c1_0 hold1_0 vss 5f
s2_0 hold1_0 hold2_0 clk200 vss serializer_sw
c2_0 hold2_0 vss 5f
s1_1 d1 hold1_1 vdd clk200 serializer_sw
c1_1 hold1_1 vss 5f
s2_1 hold1_1 hold2_1 clk200 vss serializer_sw
c2_1 hold2_1 vss 5f
s1_2 d2 hold1_2 vdd clk200 serializer_sw
c1_2 hold1_2 vss 5f
s2_2 hold1_2 hold2_2 clk200 vss serializer_sw
c2_2 hold2_2 vss 5f
s1_3 d3 hold1_3 vdd clk200 serializer_sw
c1_3 hold1_3 vss 5f
s2_3 hold1_3 hold2_3 clk200 vss serializer_sw
c2_3 hold2_3 vss 5f
s1_4 d4 hold1_4 vdd clk200 serializer_sw
c1_4 hold1_4 vss 5f
s2_4 hold1_4 hold2_4 clk200 vss serializer_sw
c2_4 hold2_4 vss 5f
s1_5 d5 hold1_5 vdd clk200 serializer_sw
c1_5 hold1_5 vss 5f
s2_5 hold1_5 hold2_5 clk200 vss serializer_sw
c2_5 hold2_5 vss 5f
s1_6 d6 hold1_6 vdd clk200 serializer_sw
c1_6 hold1_6 vss 5f
s2_6 hold1_6 hold2_6 clk200 vss serializer_sw
c2_6 hold2_6 vss 5f
s1_7 d7 hold1_7 vdd clk200 serializer_sw
c1_7 hold1_7 vss 5f
s2_7 hold1_7 hold2_7 clk200 vss serializer_sw
c2_7 hold2_7 vss 5f

* select bit by clock phase, d0 first
bsel muxed vss v = (v(clk200)>0.9) ? ((v(clk400_t)>0.9) ? ((v(clk800_t)>0.9) ? v(hold2_0) : v(hold2_1)) : ((v(clk800_t)>0.9) ? v(hold2_2) : v(hold2_3))) : ((v(clk400_t)>0.9) ? ((v(clk800_t)>0.9) ? v(hold2_4) : v(hold2_5)) : ((v(clk800_t)>0.9) ? v(hold2_6) : v(hold2_7)))
bsq squared vss v = (v(muxed)>0.9) ? v(vdd) : 0
rout squared out 1k
cout out vss 20f
.ends serializer

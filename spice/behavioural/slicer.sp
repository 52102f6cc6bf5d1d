* Slicer, behavioural development view

.subckt slicer in vref clk sel trim0 trim1 trim2 trim3 trim4 trim5 outp outn vdd vss
.model slicer_sw sw vt=0.9 vh=0.05 ron=50 roff=1e9

* track the comparison while clk is low, pass it on while high
bcompare decision vss v = (v(in)>v(vref)) ? v(vdd) : 0
s1 decision track vdd clk slicer_sw
c1 track vss 2f
s2 track hold clk vss slicer_sw
c2 hold vss 2f
bp outp_i vss v = (v(hold)>0.9) ? v(vdd) : 0
bn outn_i vss v = (v(hold)>0.9) ? 0 : v(vdd)
rp outp_i outp 2k
cp outp vss 20f
rn outn_i outn 2k
cn outn vss 20f
.ends slicer

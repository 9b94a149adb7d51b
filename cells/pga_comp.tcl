# Trim comparator
cell pga_comp

port vdd inout
port vss inout
port inp in
port inn in
port clk in
port en in
port out out

# Strobe, en and not clk
# Every logic PMOS has L = 0.25 um. At L = 0.15 um an off pfet_01v8 leaks
# about 44 nA per um of width at ff_hot, which alone breaks the power-down limit.
dev nfet_01v8 Mclkn {D clkb G clk S vss B vss} {W 0.42 L 0.15} "clock inverter"
dev pfet_01v8 Mclkp {D clkb G clk S vdd B vdd} {W 0.84 L 0.25} "clock inverter"
dev nfet_01v8 Mgaten1 {D strobeb G en S gate_mid B vss} {W 0.84 L 0.15} "nand, en"
dev nfet_01v8 Mgaten2 {D gate_mid G clkb S vss B vss} {W 0.84 L 0.15} "nand, clkb"
dev pfet_01v8 Mgatep1 {D strobeb G en S vdd B vdd} {W 0.84 L 0.25} "nand, en"
dev pfet_01v8 Mgatep2 {D strobeb G clkb S vdd B vdd} {W 0.84 L 0.25} "nand, clkb"
dev nfet_01v8 Mstrn {D strobe G strobeb S vss B vss} {W 1 L 0.15} "strobe driver, pulls the tail gate off"
dev pfet_01v8 Mstrp {D strobe G strobeb S vdd B vdd} {W 2 L 0.25} "strobe driver, sub-ns rise onto the tail and resets"

# Input pair and tail
dev nfet_01v8 Mtail {D tail G strobe S vss B vss} {W 2 L 0.15} "tail switch, off in reset, so no static path"
dev nfet_01v8_lvt Minp {D drain_p G inp S tail B vss} {W 6 L 0.75 nf 3} "LVT for drive at 0.6 V and ss_cold, WL = 4.5 um2 for the offset"
dev nfet_01v8_lvt Minn {D drain_n G inn S tail B vss} {W 6 L 0.75 nf 3} "LVT for drive at 0.6 V and ss_cold, WL = 4.5 um2 for the offset"

# Cross-coupled latch
dev nfet_01v8 Mlatnp {D sense_p G sense_n S drain_p B vss} {W 2 L 0.3} "0.12 of its offset reaches the input"
dev nfet_01v8 Mlatnn {D sense_n G sense_p S drain_n B vss} {W 2 L 0.3} "0.12 of its offset reaches the input"
dev pfet_01v8 Mlatpp {D sense_p G sense_n S vdd B vdd} {W 2 L 0.3} "0.01 of its offset reaches the input"
dev pfet_01v8 Mlatpn {D sense_n G sense_p S vdd B vdd} {W 2 L 0.3} "0.01 of its offset reaches the input"

# Reset to vdd
dev pfet_01v8 Mrstsp {D sense_p G strobe S vdd B vdd} {W 0.5 L 0.15} "output reset"
dev pfet_01v8 Mrstsn {D sense_n G strobe S vdd B vdd} {W 0.5 L 0.15} "output reset"
dev pfet_01v8 Mrstdp {D drain_p G strobe S vdd B vdd} {W 0.5 L 0.15} "inner reset, clears memory"
dev pfet_01v8 Mrstdn {D drain_n G strobe S vdd B vdd} {W 0.5 L 0.15} "inner reset, clears memory"

# Sense buffers
# The latch gates must not hang on sense_p and sense_n directly. A NAND input
# loads its node more when its stack conducts, so the held state biased every
# new decision toward itself.
dev nfet_01v8 Mbufpn {D set G sense_p S vss B vss} {W 0.42 L 0.15} "same load on sense_p in either state"
dev pfet_01v8 Mbufpp {D set G sense_p S vdd B vdd} {W 0.84 L 0.25} "same load on sense_p in either state"
dev nfet_01v8 Mbufnn {D reset G sense_n S vss B vss} {W 0.42 L 0.15} "same load on sense_n in either state"
dev pfet_01v8 Mbufnp {D reset G sense_n S vdd B vdd} {W 0.84 L 0.25} "same load on sense_n in either state"
dev nfet_01v8 Minvpn {D set_b G set S vss B vss} {W 0.42 L 0.15} "active-low set"
dev pfet_01v8 Minvpp {D set_b G set S vdd B vdd} {W 0.84 L 0.25} "active-low set"
dev nfet_01v8 Minvnn {D reset_b G reset S vss B vss} {W 0.42 L 0.15} "active-low reset"
dev pfet_01v8 Minvnp {D reset_b G reset S vdd B vdd} {W 0.84 L 0.25} "active-low reset"

# NAND latch
dev nfet_01v8 Mq1 {D q G set_b S q_mid B vss} {W 0.84 L 0.15} "set when inp wins"
dev nfet_01v8 Mq2 {D q_mid G qb S vss B vss} {W 0.84 L 0.15} "feedback"
dev pfet_01v8 Mq3 {D q G set_b S vdd B vdd} {W 0.84 L 0.25} "set"
dev pfet_01v8 Mq4 {D q G qb S vdd B vdd} {W 0.84 L 0.25} "feedback"
dev nfet_01v8 Mqb1 {D qb G reset_b S qb_mid B vss} {W 0.84 L 0.15} "reset when inn wins"
dev nfet_01v8 Mqb2 {D qb_mid G q S vss B vss} {W 0.84 L 0.15} "feedback"
dev pfet_01v8 Mqb3 {D qb G reset_b S vdd B vdd} {W 0.84 L 0.25} "reset"
dev pfet_01v8 Mqb4 {D qb G q S vdd B vdd} {W 0.84 L 0.25} "feedback"

# Output buffer
dev nfet_01v8 Moutn {D out G qb S vss B vss} {W 0.42 L 0.15} "5 fF logic load"
dev pfet_01v8 Moutp {D out G qb S vdd B vdd} {W 0.84 L 0.25} "5 fF logic load"

# Wire loads
wire inp 1
wire inn 1
wire strobe 2
wire tail 0.5
wire drain_p 0.5
wire drain_n 0.5
wire sense_p 1
wire sense_n 1
wire q 0.5
wire qb 0.5
wire out 1

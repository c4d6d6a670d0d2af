* start-up logic in d_cosim, bridged at dvdd with real edges
* Vectors reach XSPICE most significant bit first, so the node lists follow trim_sar_cosim.

.model sequencer d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/trim_sar"]
* one threshold, because a band between two would pass x, which Verilog takes as an edge
.model to_logic adc_bridge in_low={0.5*dvdd} in_high={0.5*dvdd} rise_delay=1n fall_delay=1n
* An unknown output reads as its state in reset: high on the park lines, low elsewhere.
.model to_analog_low dac_bridge out_low=0 out_high={dvdd} out_undef=0 t_rise=10n t_fall=10n
.model to_analog_high dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd} t_rise=10n t_fall=10n

.subckt logic_bridge clk rst_n pd sel1 sel0 settle1 settle0 cmp ready code5 code4 code3 code2 code1 code0
+ trim5 trim4 trim3 trim2 trim1 trim0 half en_core en_cmp strobe
+ con4 con3 con2 con1 park4 park3 park2 park1 conc parkc sink
Ain [clk rst_n pd sel1 sel0 settle1 settle0 cmp] [dclk drst dpd dsel1 dsel0 dsettle1 dsettle0 dcmp]
+ to_logic
Aseq [dclk drst dpd dsel1 dsel0 dsettle1 dsettle0 dcmp]
+ [dready dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dhalf den dcmpen dstrobe dcon4 dcon3 dcon2 dcon1 dpark4 dpark3 dpark2 dpark1 dconc dparkc dsink]
+ sequencer
Aout [dready dcode5 dcode4 dcode3 dcode2 dcode1 dcode0 dtrim5 dtrim4 dtrim3 dtrim2 dtrim1 dtrim0
+ dhalf den dcmpen dstrobe dcon4 dcon3 dcon2 dcon1 dconc dsink]
+ [ready code5 code4 code3 code2 code1 code0 trim5 trim4 trim3 trim2 trim1 trim0
+ half en_core en_cmp strobe con4 con3 con2 con1 conc sink]
+ to_analog_low
Ahigh [dpark4 dpark3 dpark2 dpark1 dparkc] [park4 park3 park2 park1 parkc] to_analog_high
.ends logic_bridge

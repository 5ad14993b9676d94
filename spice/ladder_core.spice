* kastel-ladder analog core: strings, trees, buffers and bias, selects from outside
.subckt ladder_core VDDA VSSA VDDL VREF RUN SA4 SA3 SA2 SA1 SA0 SB3 SB2 SB1 SB0
+ SF5 SF4 SF3 SF2 SF1 SF0 OUT

* power-down and the reference switch
xenable RUN VDDL VDDA VSSA pd pdb VREF top OUT ladder_enable

* bias, which releases the buffers once its sinks run and VDDA can hold a full-scale input, with a
* zero-volt ammeter in each sink line
xbias VDDA VSSA VREF sink_a sink_b sink_o pd pdb buffer_pd buffer_pdb ladder_bias
vsense_a ib_a sink_a dc 0
vsense_b ib_b sink_b dc 0
vsense_o ib_o sink_o dc 0

* first string, hung from the switched reference
xstring1 top t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ VSSA ladder_string1

* coarse trees
xtree_a t0 t2 t4 t6 t8 t10 t12 t14 t16 t18 t20 t22 t24 t26 t28 t30 top
+ SA4 SA3 SA2 SA1 SA0 in_a VDDL VSSA ladder_tree_a
xtree_b t1 t3 t5 t7 t9 t11 t13 t15 t17 t19 t21 t23 t25 t27 t29 t31
+ SB3 SB2 SB1 SB0 in_b VDDL VSSA ladder_tree_b

* coarse buffers in unity gain
* The zero-value sources in each feedback path are the loop-gain probes of the stability bench.
xbuffer_a in_a return_a fa ib_a VDDA VSSA buffer_pd buffer_pdb ladder_buffer
vprobe_a fa return_a dc 0
iprobe_a VSSA fa dc 0
xbuffer_b in_b return_b fb ib_b VDDA VSSA buffer_pd buffer_pdb ladder_buffer
vprobe_b fb return_b dc 0
iprobe_b VSSA fb dc 0

* second string between the coarse buffers
xstring2 fa f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 fb
+ VSSA ladder_string2

* fine tree
xtree_f fa f1 f2 f3 f4 f5 f6 f7 f8 f9 f10 f11 f12 f13 f14 f15 f16 f17 f18 f19 f20 f21 f22 f23 f24 f25 f26 f27 f28 f29 f30 f31 fb
+ SF5 SF4 SF3 SF2 SF1 SF0 in_o VDDL VSSA ladder_tree_f

* output buffer
xbuffer_o in_o return_o OUT ib_o VDDA VSSA buffer_pd buffer_pdb ladder_buffer
vprobe_o OUT return_o dc 0
iprobe_o VSSA OUT dc 0
.ends ladder_core

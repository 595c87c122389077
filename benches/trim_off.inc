* TRIM AND SEARCH PINS IN SERVO MODE
vts ts 0 0
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt7 t7 0 0
vth th 0 0
vhold hold 0 0
vcomp_en comp_en 0 0
vclk clk 0 0

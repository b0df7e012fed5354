* o21ai_0 at its written max_capacitance, each arc driven in turn by the slowest input transition of the grid
.include header.spice
.include cell.spice
v_vpwr vpwr 0 1.8
v_vpb vpb 0 1.8
v_vgnd vgnd 0 0
v_vnb vnb 0 0
v_a1 a1 0 pulse(0 0 0 1p 1p 1 2)
v_a2 a2 0 pulse(0 0 0 1p 1p 1 2)
v_b1 b1 0 pulse(0 0 0 1p 1p 1 2)
xdut a1 a2 b1 vgnd vnb vpb vpwr y sky130_fd_sc_hd__o21ai_0
c_y y 0 {{load}}
.control
set noaskquit

* arcs in feqcrit's order, each with its side inputs held: 1.5 ns from 20% to 80% is a 2.5 ns ramp
* arc 0: A1 with !A2&B1
alter @v_a2[pulse] = [ 0 0 0 1p 1p 1 2 ]
alter @v_b1[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]
alter @v_a1[pulse] = [ 0 1.8 0.1n 2.5n 2.5n 12n 40n ]
tran 5p 30n
meas tran fall_0 trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise_0 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "fall_0 = $&fall_0" >> values.txt
echo "rise_0 = $&rise_0" >> values.txt
destroy $curplot
alter @v_a1[pulse] = [ 0 0 0 1p 1p 1 2 ]

* arc 1: A2 with !A1&B1
alter @v_a1[pulse] = [ 0 0 0 1p 1p 1 2 ]
alter @v_b1[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]
alter @v_a2[pulse] = [ 0 1.8 0.1n 2.5n 2.5n 12n 40n ]
tran 5p 30n
meas tran fall_1 trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise_1 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "fall_1 = $&fall_1" >> values.txt
echo "rise_1 = $&rise_1" >> values.txt
destroy $curplot
alter @v_a2[pulse] = [ 0 0 0 1p 1p 1 2 ]

* arc 2: B1 with !A1&A2
alter @v_a1[pulse] = [ 0 0 0 1p 1p 1 2 ]
alter @v_a2[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]
alter @v_b1[pulse] = [ 0 1.8 0.1n 2.5n 2.5n 12n 40n ]
tran 5p 30n
meas tran fall_2 trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise_2 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "fall_2 = $&fall_2" >> values.txt
echo "rise_2 = $&rise_2" >> values.txt
destroy $curplot

* arc 3: B1 with A1&!A2
alter @v_a1[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]
alter @v_a2[pulse] = [ 0 0 0 1p 1p 1 2 ]
tran 5p 30n
meas tran fall_3 trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise_3 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "fall_3 = $&fall_3" >> values.txt
echo "rise_3 = $&rise_3" >> values.txt
destroy $curplot

* arc 4: B1 with A1&A2
alter @v_a1[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]
alter @v_a2[pulse] = [ 1.8 1.8 0 1p 1p 1 2 ]
tran 5p 30n
meas tran fall_4 trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
meas tran rise_4 trig v(y) val=0.36 rise=1 targ v(y) val=1.44 rise=1
echo "fall_4 = $&fall_4" >> values.txt
echo "rise_4 = $&rise_4" >> values.txt
quit
.endc
.end

.subckt giecol_ctrl vdd vss rst tm0 tm1 reset reset_b pedestal pedestal_b input_on input_on_b short short_b bus_out bus_out_b bus_bias bus_bias_b

* INPUT STAGE
Xrstin rst_n rst vdd vss sg13g2_inv_1              $ one small gate on the pin
Xrstbuf rst_i rst_n vdd vss sg13g2_inv_2           $ fans out to both flop clocks and the reset drivers

* MODE REGISTER
Xtie reg_on vdd vss sg13g2_tiehi                   $ RESET_B held high through a tie cell, never a bare rail
Xflop0 q0 q0_n rst_i tm0 reg_on vdd vss sg13g2_dfrbp_1   $ smallest flop, clocked once a row
Xflop1 q1 q1_n rst_i tm1 reg_on vdd vss sg13g2_dfrbp_1   $ smallest flop, clocked once a row

* DECODE
* Codes 00 and 11 both leave short_i and bias_i low, so a glitch through 00 or 11
* while both flops switch only passes through normal mode.
Xdecshort short_i q0_n q1 vdd vss sg13g2_nor2_1    $ 01, input-short
Xdecbias bias_i q1_n q0 vdd vss sg13g2_nor2_1      $ 10, bias-observe
Xinvshort short_n short_i vdd vss sg13g2_inv_1     $ complement for the driver pair
Xinvbias bias_n bias_i vdd vss sg13g2_inv_1        $ complement for the driver pair

* PEDESTAL DELAY
* The chain starts from the driven reset_b line, so pedestal cannot rise before
* reset_b has risen and the reset switch is open.
Xdly1 ped_d1 reset_b vdd vss sg13g2_dlygate4sd3_1  $ slowest delay cell, long-L inner stages
Xdly2 ped_d2 ped_d1 vdd vss sg13g2_dlygate4sd3_1   $ slowest delay cell, long-L inner stages
Xdly3 ped_d3 ped_d2 vdd vss sg13g2_dlygate4sd3_1   $ slowest delay cell, long-L inner stages
Xdly4 ped_d4 ped_d3 vdd vss sg13g2_dlygate4sd3_1   $ four cells keep 1 ns at ff_hot
Xpedand ped_i reset_b ped_d4 vdd vss sg13g2_and2_1 $ falls with reset_b, rises after the chain
Xpedinv ped_n ped_i vdd vss sg13g2_inv_1           $ complement for the driver pair

* LINE DRIVERS
Xdrvreset reset rst_n vdd vss sg13g2_inv_4         $ reset TG is the widest switch
Xdrvreset_b reset_b rst_i vdd vss sg13g2_inv_4     $ reset TG is the widest switch
Xdrvped pedestal ped_n vdd vss sg13g2_inv_4        $ pedestal TG moves Cped, keep its edge sharp
Xdrvped_b pedestal_b ped_i vdd vss sg13g2_inv_4    $ pedestal TG moves Cped, keep its edge sharp
Xdrvin input_on short_i vdd vss sg13g2_inv_2       $ static in a row, 30 fF line
Xdrvin_b input_on_b short_n vdd vss sg13g2_inv_2   $ static in a row, 30 fF line
Xdrvshort short short_n vdd vss sg13g2_inv_2       $ static in a row, 30 fF line
Xdrvshort_b short_b short_i vdd vss sg13g2_inv_2   $ static in a row, 30 fF line
Xdrvbus bus_out short_n vdd vss sg13g2_inv_2       $ static in a row, 30 fF line
Xdrvbus_b bus_out_b short_i vdd vss sg13g2_inv_2   $ static in a row, 30 fF line
Xdrvbias bus_bias bias_n vdd vss sg13g2_inv_2      $ static in a row, 30 fF line
Xdrvbias_b bus_bias_b bias_i vdd vss sg13g2_inv_2  $ static in a row, 30 fF line

* ESTIMATED WIRE LOAD
XCW1 reset vss cparasitic c=10f        $ estimated wire load
XCW2 reset_b vss cparasitic c=10f      $ estimated wire load
XCW3 pedestal vss cparasitic c=10f     $ estimated wire load
XCW4 pedestal_b vss cparasitic c=10f   $ estimated wire load
XCW5 input_on vss cparasitic c=5f      $ estimated wire load
XCW6 input_on_b vss cparasitic c=5f    $ estimated wire load
XCW7 short vss cparasitic c=5f         $ estimated wire load
XCW8 short_b vss cparasitic c=5f       $ estimated wire load
XCW9 bus_out vss cparasitic c=5f       $ estimated wire load
XCW10 bus_out_b vss cparasitic c=5f    $ estimated wire load
XCW11 bus_bias vss cparasitic c=5f     $ estimated wire load
XCW12 bus_bias_b vss cparasitic c=5f   $ estimated wire load
XCW13 rst_i vss cparasitic c=5f        $ estimated wire load
XCW14 ped_d4 vss cparasitic c=2f       $ estimated wire load
.ends

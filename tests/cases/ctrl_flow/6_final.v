module giecol_ctrl (bus_bias,
    bus_bias_b,
    bus_out,
    bus_out_b,
    input_on,
    input_on_b,
    pedestal,
    pedestal_b,
    reset,
    reset_b,
    rst,
    short,
    short_b,
    tm0,
    tm1);
 output bus_bias;
 output bus_bias_b;
 output bus_out;
 output bus_out_b;
 output input_on;
 output input_on_b;
 output pedestal;
 output pedestal_b;
 output reset;
 output reset_b;
 input rst;
 output short;
 output short_b;
 input tm0;
 input tm1;

 wire _02_;
 wire \reset_b_delayed[1] ;

 sg13g2_inv_1 _10_ (.Y(_02_),
    .A(rst));
 sg13g2_inv_4 u_drive_reset (.A(_02_),
    .Y(reset));
 sg13g2_inv_4 u_drive_reset_b (.A(rst),
    .Y(reset_b));
 sg13g2_dlygate4sd3_1 \g_delay[0].u_delay  (.A(reset_b),
    .X(\reset_b_delayed[1] ));
 sg13g2_nand2b_1 _05_ (.Y(pedestal),
    .A_N(\reset_b_delayed[1] ),
    .B(tm0));
 sg13g2_antennanp ANTENNA_1 (.A(tm1));
endmodule

// Mode register, decode, pedestal delay and switch drivers of one giecol column.
module giecol_ctrl (
  input  logic rst,         // high resets the amplifier, rising edge loads the mode
  input  logic tm0,
  input  logic tm1,
  output logic reset,
  output logic reset_b,
  output logic pedestal,
  output logic pedestal_b,
  output logic input_on,
  output logic input_on_b,
  output logic short,
  output logic short_b,
  output logic bus_out,
  output logic bus_out_b,
  output logic bus_bias,
  output logic bus_bias_b
);

  // MODE REGISTER
  // Clocked by rst and never reset. Every code is a legal mode, so the mode is
  // defined from the first rising edge of rst on.
  logic [1:0] mode;

  always_ff @(posedge rst)
    mode <= {tm1, tm0};

  // DECODE
  // 11 is reserved and decodes as normal.
  logic short_mode, bias_mode;

  assign short_mode = (mode == 2'b01);
  assign bias_mode  = (mode == 2'b10);

  // PEDESTAL DELAY
  // The chain starts from the driven reset_b line, so the pedestal can never move
  // before the reset switch has opened. Four cells keep 1 ns at the fast corner.
  logic [4:0] reset_b_delayed;
  logic pedestal_on;

  assign reset_b_delayed[0] = reset_b;

  for (genvar stage = 0; stage < 4; stage++) begin : g_delay
    (* keep, dont_touch = 1 *)
    sg13g2_dlygate4sd3_1 u_delay (.A(reset_b_delayed[stage]), .X(reset_b_delayed[stage + 1]));
  end

  assign pedestal_on = reset_b & reset_b_delayed[4];

  // LINE DRIVERS
  // Kit inverters of fixed strength drive the transmission gates, so every bench sees
  // the edges that the switches were sized for. The reset and pedestal pairs are the
  // widest switches and get inv_4.
  (* keep, dont_touch = 1 *) sg13g2_inv_4 u_drive_reset      (.A(~rst),         .Y(reset));
  (* keep, dont_touch = 1 *) sg13g2_inv_4 u_drive_reset_b    (.A(rst),          .Y(reset_b));
  (* keep, dont_touch = 1 *) sg13g2_inv_4 u_drive_pedestal   (.A(~pedestal_on), .Y(pedestal));
  (* keep, dont_touch = 1 *) sg13g2_inv_4 u_drive_pedestal_b (.A(pedestal_on),  .Y(pedestal_b));
  (* keep, dont_touch = 1 *) sg13g2_inv_2 u_drive_input_on   (.A(short_mode),   .Y(input_on));
  (* keep, dont_touch = 1 *) sg13g2_inv_2 u_drive_input_on_b (.A(~short_mode),  .Y(input_on_b));
  (* keep, dont_touch = 1 *) sg13g2_inv_2 u_drive_short      (.A(~short_mode),  .Y(short));
  (* keep, dont_touch = 1 *) sg13g2_inv_2 u_drive_short_b    (.A(short_mode),   .Y(short_b));
  (* keep, dont_touch = 1 *) sg13g2_inv_2 u_drive_bus_out    (.A(~short_mode),  .Y(bus_out));
  (* keep, dont_touch = 1 *) sg13g2_inv_2 u_drive_bus_out_b  (.A(short_mode),   .Y(bus_out_b));
  (* keep, dont_touch = 1 *) sg13g2_inv_2 u_drive_bus_bias   (.A(~bias_mode),   .Y(bus_bias));
  (* keep, dont_touch = 1 *) sg13g2_inv_2 u_drive_bus_bias_b (.A(bias_mode),    .Y(bus_bias_b));

endmodule

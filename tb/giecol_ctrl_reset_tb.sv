`timescale 1ns/1ps

// Reset test of giecol_ctrl: no output may be unknown after the first reset phase.
module giecol_ctrl_reset_tb;

  logic rst = 1'b0;
  logic tm0 = 1'b0;
  logic tm1 = 1'b1;
  logic reset, reset_b, pedestal, pedestal_b;
  logic input_on, input_on_b, short, short_b;
  logic bus_out, bus_out_b, bus_bias, bus_bias_b;

  giecol_ctrl dut (
    .rst(rst), .tm0(tm0), .tm1(tm1),
    .reset(reset), .reset_b(reset_b),
    .pedestal(pedestal), .pedestal_b(pedestal_b),
    .input_on(input_on), .input_on_b(input_on_b),
    .short(short), .short_b(short_b),
    .bus_out(bus_out), .bus_out_b(bus_out_b),
    .bus_bias(bus_bias), .bus_bias_b(bus_bias_b)
  );

  int checks = 0;
  int unknown = 0;

  task automatic count(input string name, input logic value);
    checks++;
    if (value !== 1'b0 && value !== 1'b1) begin
      unknown++;
      $display("%s is %b after the first reset phase", name, value);
    end
  endtask

  // FIRST RESET PHASE
  // The flops start unknown, as Icarus leaves every variable of the design at x.
  initial begin
    #20 rst = 1'b1;
    #200 rst = 1'b0;
    #100;

    count("reset", reset);
    count("reset_b", reset_b);
    count("pedestal", pedestal);
    count("pedestal_b", pedestal_b);
    count("input_on", input_on);
    count("input_on_b", input_on_b);
    count("short", short);
    count("short_b", short_b);
    count("bus_out", bus_out);
    count("bus_out_b", bus_out_b);
    count("bus_bias", bus_bias);
    count("bus_bias_b", bus_bias_b);

    $display("checks: %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

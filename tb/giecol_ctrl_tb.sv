`timescale 1ns/1ps

// Self-checking testbench of giecol_ctrl through every mode code and every change between codes.
module giecol_ctrl_tb;

  localparam real SETTLE_NS = 0.001;       // checks wait for the time step to settle
  localparam real PEDESTAL_GAP_NS = 1.0;   // reset_b rising to the pedestal moving, at the fast corner
  localparam int WALK_LENGTH = 17;
  localparam int MAX_EVENTS = 100000;      // a bench that never settles stops here, with no figure
  localparam int MAX_REPORTS = 30;

  logic rst, tm0, tm1;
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

  logic [1:0] mode_expected = 2'bxx;
  bit armed = 0;
  int failures = 0;
  int checks = 0;
  int events = 0;
  realtime reset_b_rise = 0.0;

  // MODE WALK
  // A de Bruijn sequence of the four codes, so every ordered pair of codes,
  // repeats included, follows one rising edge of rst with the next.
  function automatic logic [1:0] walk(input int step);
    case (step)
      0: walk = 2'b00;   1: walk = 2'b00;   2: walk = 2'b01;   3: walk = 2'b00;
      4: walk = 2'b10;   5: walk = 2'b00;   6: walk = 2'b11;   7: walk = 2'b01;
      8: walk = 2'b01;   9: walk = 2'b10;  10: walk = 2'b01;  11: walk = 2'b11;
     12: walk = 2'b10;  13: walk = 2'b10;  14: walk = 2'b11;  15: walk = 2'b11;
     16: walk = 2'b00;
     default: walk = 2'bxx;
    endcase
  endfunction

  // CHECKS
  task automatic fail(input string what);
    failures++;
    if (failures <= MAX_REPORTS)
      $display("mismatch at %0.3f ns, mode %b: %s", $realtime, mode_expected, what);
  endtask

  task automatic expect_line(input string name, input logic actual, input logic expected);
    checks++;
    if (actual !== expected)
      fail($sformatf("%s is %b, expected %b", name, actual, expected));
  endtask

  task automatic expect_pair(input string name, input logic line, input logic line_b);
    checks++;
    if (!((line === 1'b1 && line_b === 1'b0) || (line === 1'b0 && line_b === 1'b1)))
      fail($sformatf("%s and %s_b are %b and %b", name, name, line, line_b));
  endtask

  task automatic check_settled;
    logic short_expected, bias_expected;

    short_expected = (mode_expected == 2'b01);
    bias_expected = (mode_expected == 2'b10);

    expect_line("reset", reset, rst);
    expect_pair("reset", reset, reset_b);
    expect_pair("pedestal", pedestal, pedestal_b);
    expect_pair("input_on", input_on, input_on_b);
    expect_pair("short", short, short_b);
    expect_pair("bus_out", bus_out, bus_out_b);
    expect_pair("bus_bias", bus_bias, bus_bias_b);

    checks++;
    if (pedestal === 1'b1 && reset_b !== 1'b1)
      fail($sformatf("pedestal is high with reset_b %b", reset_b));
    if (reset === 1'b1)
      expect_line("pedestal in reset", pedestal, 1'b0);

    expect_line("input_on", input_on, !short_expected);
    expect_line("short", short, short_expected);
    expect_line("bus_out", bus_out, short_expected);
    expect_line("bus_bias", bus_bias, bias_expected);
  endtask

  task automatic check_sample(input logic pedestal_expected);
    check_settled();
    expect_line("pedestal", pedestal, pedestal_expected);
  endtask

  // EVERY EVENT
  always @(rst, tm0, tm1, reset, reset_b, pedestal, pedestal_b, input_on, input_on_b,
           short, short_b, bus_out, bus_out_b, bus_bias, bus_bias_b) begin
    events++;
    if (events > MAX_EVENTS) begin
      $display("more than %0d events by %0.3f ns, stopped", MAX_EVENTS, $realtime);
      $finish;
    end
  end

  always @(rst, tm0, tm1, reset, reset_b, pedestal, pedestal_b, input_on, input_on_b,
           short, short_b, bus_out, bus_out_b, bus_bias, bus_bias_b) begin
    #(SETTLE_NS);
    if (armed)
      check_settled();
  end

  // PEDESTAL ORDER
  // Only the delay cells carry a delay in this bench (0.3 ns each, put in where the
  // kit's cell models are copied), so every other line settles within its time step.
  // The gap is read once the step has settled, so a reset_b edge in the same step counts.
  always @(reset_b)
    if (reset_b === 1'b1)
      reset_b_rise = $realtime;

  always @(pedestal, pedestal_b) begin : pedestal_edge
    realtime moved;

    moved = $realtime;
    #(SETTLE_NS);
    if (armed && (pedestal === 1'b1 || pedestal_b === 1'b0)) begin
      checks++;
      if (reset_b !== 1'b1)
        fail($sformatf("pedestal moved at %0.3f ns with reset_b %b", moved, reset_b));
      else if (moved - reset_b_rise < PEDESTAL_GAP_NS)
        fail($sformatf("pedestal moved %0.3f ns after reset_b rose", moved - reset_b_rise));
    end
  end

  // ROWS
  // Each row loads a code at the rising edge of rst and then moves tm twice with rst
  // high and twice with rst low. Codes c + 1 and c + 2 give every code a visible
  // change in reset.
  initial begin
    logic [1:0] code;

    rst = 1'b0;
    {tm1, tm0} = walk(0);
    #20;

    for (int step = 0; step < WALK_LENGTH; step++) begin
      code = walk(step);

      rst = 1'b1;
      mode_expected = code;
      armed = 1;
      #50 check_sample(1'b0);
      #10 {tm1, tm0} = code + 2'd1;
      #60 {tm1, tm0} = code + 2'd2;
      #30 check_sample(1'b0);

      #50 rst = 1'b0;
      #50 check_sample(1'b1);
      #250 {tm1, tm0} = code + 2'd3;
      #200 check_sample(1'b1);
      #300 {tm1, tm0} = (step + 1 < WALK_LENGTH) ? walk(step + 1) : code;
      #200 check_sample(1'b1);
      #300;
    end

    $display("checks: %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

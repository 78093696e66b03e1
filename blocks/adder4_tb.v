// Adder gate-level testbench
`timescale 1ns/1ps

`ifndef ADDER
`define ADDER adder4_static
`endif

module adder4_tb;

  // Wait bounds and phase lengths
  parameter real STEP = 0.01;
  parameter integer STEPS = 2000;
  parameter real RESET_TIME = 10.0;
  parameter real SETTLE = 2.0;
  parameter real GAP = 0.5;
  parameter integer WAVEFRONTS = 512;

  reg [3:0] x0, x1, y0, y1;
  reg ci0, ci1, ki, rst;
  wire [3:0] s0, s1;
  wire co0, co1;

  `ADDER dut (.X0(x0), .X1(x1), .Y0(y0), .Y1(y1), .CI0(ci0), .CI1(ci1), .KI(ki), .RST(rst),
    .S0(s0), .S1(s1), .CO0(co0), .CO1(co1));

  // Output rails, carry in bit 4
  wire [4:0] rail0 = {co0, s0};
  wire [4:0] rail1 = {co1, s1};
  reg [4:0] last0, last1;

  integer wavefront, data_count, null_count;
  integer timeouts, sums, exclusions, rises, falls, unknowns;
  reg [3:0] x, y;
  reg ci, data_phase, released, ok;
  reg [4:0] expected;

  function automatic string rail_name(input integer rail, input integer index);
    if (index == 4)
      return $sformatf("CO%0d", rail);
    return $sformatf("S%0d[%0d]", rail, index);
  endfunction

  function automatic string pair_name(input integer index);
    if (index == 4)
      return "CO";
    return $sformatf("S[%0d]", index);
  endfunction

  typedef enum {TIMEOUT, SUM, EXCLUSION, RISE, FALL, UNKNOWN} kind_t;

  // Print one error and count it under its kind
  task automatic fault(input kind_t kind, input string message);
    case (kind)
      TIMEOUT: timeouts++;
      SUM: sums++;
      EXCLUSION: exclusions++;
      RISE: rises++;
      FALL: falls++;
      UNKNOWN: unknowns++;
    endcase
    if (wavefront < 0)
      $display("adder4_tb: error at %0.3f ns, reset: %s", $realtime, message);
    else
      $display("adder4_tb: error at %0.3f ns, wavefront %0d (%0d + %0d + %0d): %s",
        $realtime, wavefront, x, y, ci, message);
  endtask

  // Complete when every pair has exactly one rail high, and NULL when all are low
  wire complete = (rail0 ^ rail1) === 5'b11111;
  wire all_null = {rail0, rail1} === 10'b0;

  function automatic string levels();
    return $sformatf("CO0,S0 %b,%b and CO1,S1 %b,%b", co0, s0, co1, s1);
  endfunction

  // Drive x, y and ci onto the input rails as DATA
  task automatic apply_data();
    expected = x + y + ci;
    data_phase = 1;
    x1 = x;
    x0 = ~x;
    y1 = y;
    y0 = ~y;
    ci1 = ci;
    ci0 = ~ci;
  endtask

  task automatic wait_complete(output logic done);
    for (int count = 0; count < STEPS && !complete; count++)
      #(STEP);
    done = complete;
  endtask

  task automatic wait_null(output logic done);
    for (int count = 0; count < STEPS && !all_null; count++)
      #(STEP);
    done = all_null;
  endtask

  // Judge one rail that has just changed
  task automatic check_rail(input integer rail, input integer index, input logic previous, input logic present);
    if (present === 1'b1 && previous !== 1'b1) begin
      if (!data_phase)
        fault(RISE, $sformatf("%s rises while the inputs are NULL", rail_name(rail, index)));
      else if (expected[index] !== rail[0])
        fault(RISE, $sformatf("%s rises but bit %0d of the sum is %0d", rail_name(rail, index), index, expected[index]));
    end else if (previous === 1'b1 && present !== 1'b1 && data_phase)
      fault(FALL, $sformatf("%s falls while its DATA set is applied", rail_name(rail, index)));
    if (released && present !== 1'b0 && present !== 1'b1 && (previous === 1'b0 || previous === 1'b1))
      fault(UNKNOWN, $sformatf("%s goes to %b", rail_name(rail, index), present));
  endtask

  // Watch the outputs at every change
  always @(rail0 or rail1) begin
    for (int index = 0; index < 5; index++) begin
      check_rail(0, index, last0[index], rail0[index]);
      check_rail(1, index, last1[index], rail1[index]);
      if (rail0[index] === 1'b1 && rail1[index] === 1'b1 && !(last0[index] === 1'b1 && last1[index] === 1'b1))
        fault(EXCLUSION, $sformatf("both rails of %s are high", pair_name(index)));
    end
    last0 = rail0;
    last1 = rail1;
  end

  initial begin
    {timeouts, sums, exclusions, rises, falls, unknowns} = 0;
    data_count = 0;
    null_count = 0;
    wavefront = -1;
    data_phase = 0;
    released = 0;
    expected = 0;
    {x, y, ci} = 0;
    last0 = 5'b0;
    last1 = 5'b0;
    $display("adder4_tb: %0d wavefronts, waits of at most %0d steps of %0.3f ns", WAVEFRONTS, STEPS, STEP);

    // Reset at power-up with every input at NULL
    {x0, x1, y0, y1, ci0, ci1} = 0;
    ki = 0;
    rst = 1;
    #(RESET_TIME);
    rst = 0;
    #(SETTLE);
    if (!all_null)
      fault(TIMEOUT, {"outputs not NULL after power-up reset, ", levels()});

    // Set every register from 15 + 0 + 1 with KI high
    ki = 1;
    #(GAP);
    {x, y, ci} = {4'd15, 4'd0, 1'b1};
    apply_data();
    wait_complete(ok);
    if (!ok)
      fault(TIMEOUT, {"outputs not complete before reset, ", levels()});

    // Reset from DATA with KI still high, so that only RST can clear the
    // registers, and hold it while NULL passes the adder
    data_phase = 0;
    rst = 1;
    {x0, x1, y0, y1, ci0, ci1} = 0;
    #(RESET_TIME);
    rst = 0;
    released = 1;
    #(SETTLE);
    if (!all_null)
      fault(TIMEOUT, {"outputs not NULL after reset, ", levels()});
    ki = 0;
    #(GAP);

    for (wavefront = 0; wavefront < WAVEFRONTS; wavefront++) begin
      {x, y, ci} = wavefront[8:0];

      // Request and apply DATA
      ki = 1;
      #(GAP);
      apply_data();
      data_count++;
      wait_complete(ok);
      if (!ok)
        fault(TIMEOUT, {$sformatf("outputs not complete within %0d steps, ", STEPS), levels()});
      else if ({co1, s1} !== expected)
        fault(SUM, $sformatf("sum is %0d, not %0d", {co1, s1}, expected));

      // Release and apply NULL
      ki = 0;
      #(GAP);
      data_phase = 0;
      {x0, x1, y0, y1, ci0, ci1} = 0;
      null_count++;
      wait_null(ok);
      if (!ok)
        fault(TIMEOUT, {$sformatf("outputs not NULL within %0d steps, ", STEPS), levels()});
    end

    $display("adder4_tb: summary data %0d null %0d errors %0d timeouts %0d sums %0d exclusion %0d rises %0d falls %0d unknown %0d",
      data_count, null_count, timeouts + sums + exclusions + rises + falls + unknowns,
      timeouts, sums, exclusions, rises, falls, unknowns);
    $finish;
  end

endmodule

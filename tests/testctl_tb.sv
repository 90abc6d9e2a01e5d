// Self-checking testbench of testctl against a reference model of the frame rules
`timescale 1ns / 1ps

module testctl_tb;

  localparam logic [15:0] KEY = 16'hA35C;
  localparam int RANDOM_FRAMES = 400;

  // SCK at 20 MHz. SDI changes 5 ns after SCK falls, CSN falls 25 ns before
  // the first SCK rising edge and rises 30 ns after the last one.
  localparam real HALF_PERIOD = 25.0;
  localparam real SDI_DELAY = 5.0;
  localparam real CSN_LAG = 5.0;

  // Inputs start undriven, as on a tester, so that the first CSN level and
  // the first reset reach the flip-flops as edges.
  logic G1, G0, CSN, SCK, SDI;
  logic RSTN = 1'b1;
  logic [3:0] GSEL;
  logic [1:0] TSEL;

  testctl dut (
      .G1(G1),
      .G0(G0),
      .CSN(CSN),
      .SCK(SCK),
      .SDI(SDI),
      .RSTN(RSTN),
      .GSEL(GSEL),
      .TSEL(TSEL)
  );

  // reference model
  logic [1:0] model_route = 2'b00;
  int failures = 0;
  int checks = 0;
  int commits = 0;
  int seed = 20261225;

  function automatic logic [3:0] gain_select(input logic [1:0] code, input logic [1:0] route);
    if (route != 2'b00) return 4'b0001;
    return 4'b0001 << code;
  endfunction

  function automatic logic frame_commits(input int length, input logic [63:0] bits);
    return length == 18 && bits[17:2] == KEY && bits[1:0] != 2'b11;
  endfunction

  task automatic check(input string label);
    logic [3:0] gsel_expected;
    gsel_expected = gain_select({G1, G0}, model_route);
    checks++;
    if (GSEL !== gsel_expected || TSEL !== model_route) begin
      failures++;
      $display("FAIL %s: G=%b%b GSEL %b TSEL %b, expected GSEL %b TSEL %b at %0t", label, G1,
               G0, GSEL, TSEL, gsel_expected, model_route, $time);
    end
  endtask

  task automatic check_gains(input string label);
    for (int code = 0; code < 4; code++) begin
      {G1, G0} = code[1:0];
      #10;
      check(label);
    end
  endtask

  // one frame, bits[length-1] first
  task automatic send_frame(input int length, input logic [63:0] bits, input string label);
    #(HALF_PERIOD) CSN = 1'b0;
    for (int i = length - 1; i >= 0; i--) begin
      #(SDI_DELAY) SDI = bits[i];
      #(HALF_PERIOD - SDI_DELAY - 2.0) check({label, ", while shifting"});
      #2 SCK = 1'b1;
      #(HALF_PERIOD) SCK = 1'b0;
    end
    #(CSN_LAG - 1.0) check({label, ", before CSN rises"});
    #1 CSN = 1'b1;
    #(SDI_DELAY) SDI = 1'b0;

    if (frame_commits(length, bits)) begin
      model_route = bits[1:0];
      commits++;
    end
    #(HALF_PERIOD);
    check(label);
  endtask

  task automatic sck_pulses(input int count);
    repeat (count) begin
      #(HALF_PERIOD) SCK = 1'b1;
      #(HALF_PERIOD) SCK = 1'b0;
    end
  endtask

  task automatic reset_pulse(input string label);
    #20 RSTN = 1'b0;
    model_route = 2'b00;
    #20 check({label, ", RSTN low"});
    RSTN = 1'b1;
    #20 check({label, ", RSTN released"});
  endtask

  function automatic logic [63:0] good(input logic [1:0] route);
    return {46'd0, KEY, route};
  endfunction

  // random frame
  int length;
  logic [63:0] bits;

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // reset from unknown flip-flops
    #5 {G1, G0, CSN, SCK, SDI} = 5'b00100;
    #15 RSTN = 1'b0;
    #20 RSTN = 1'b1;
    #20 check_gains("after reset");

    // each route and leaving test mode
    send_frame(18, good(2'b01), "route 01, VSTEER");
    check_gains("VSTEER route");
    send_frame(18, good(2'b00), "route 00 leaves test mode");
    check_gains("out of test mode");
    send_frame(18, good(2'b10), "route 10, VTAIL");
    check_gains("VTAIL route");
    send_frame(18, good(2'b11), "route 11 in test mode");
    check_gains("after route 11 in test mode");
    send_frame(18, good(2'b01), "route 01 from VTAIL");
    send_frame(18, good(2'b00), "route 00 from VSTEER");
    send_frame(18, good(2'b11), "route 11 out of test mode");
    check_gains("after route 11 out of test mode");

    // lengths and keys that must change nothing
    send_frame(17, good(2'b01) >> 1, "17 bits, first 17 of a VSTEER frame");
    send_frame(17, {KEY, 1'b1}, "17 bits, key and one route bit");
    send_frame(19, {good(2'b01), 1'b0}, "19 bits, VSTEER frame then one more bit");
    send_frame(19, good(2'b01), "19 bits, one bit then a VSTEER frame");
    send_frame(18, {KEY ^ 16'h0001, 2'b01}, "wrong key, last bit");
    send_frame(18, {KEY ^ 16'h8000, 2'b10}, "wrong key, first bit");
    send_frame(18, {~KEY, 2'b01}, "inverted key");
    send_frame(0, 64'd0, "CSN pulse without SCK");
    send_frame(50, good(2'b01), "50 bits ending in a VSTEER frame");
    send_frame(36, {KEY, 2'b10, KEY, 2'b10}, "two VTAIL frames in one");
    check_gains("after rejected frames");

    // same cases in test mode
    send_frame(18, good(2'b10), "route 10 before rejected frames");
    send_frame(17, good(2'b00) >> 1, "17 bits of a leave frame");
    send_frame(19, {good(2'b00), 1'b1}, "19 bits, leave frame then one more bit");
    send_frame(19, good(2'b00), "19 bits, one bit then a leave frame");
    send_frame(18, {KEY ^ 16'h0100, 2'b00}, "wrong key leave frame");
    check_gains("test mode after rejected frames");

    // CSN high clears the count
    sck_pulses(7);
    send_frame(18, good(2'b01), "VSTEER frame after SCK pulses with CSN high");
    send_frame(10, good(2'b00) >> 8, "first 10 bits of a leave frame");
    send_frame(8, good(2'b00), "last 8 bits of a leave frame");
    check_gains("frame split by CSN");

    // reset clears test mode
    send_frame(18, good(2'b10), "VTAIL before reset");
    reset_pulse("reset from VTAIL");
    check_gains("after reset from VTAIL");
    send_frame(18, good(2'b01), "VSTEER before reset");
    reset_pulse("reset from VSTEER");
    send_frame(18, good(2'b01), "VSTEER after reset");
    check_gains("VSTEER after reset");

    // random frames, a third of 18 bits and the rest from 14 to 22, half with the key
    for (int n = 0; n < RANDOM_FRAMES; n++) begin
      if ($unsigned($random(seed)) % 3 == 0) length = 18;
      else length = 14 + ($unsigned($random(seed)) % 9);
      bits = {$random(seed), $random(seed)};
      if ($unsigned($random(seed)) % 2 == 0) bits[17:2] = KEY;
      else if ($unsigned($random(seed)) % 2 == 0) bits[length-1-:16] = KEY;
      {G1, G0} = $random(seed) & 3;
      send_frame(length, bits, $sformatf("random frame %0d, %0d bits %h", n, length, bits));
      if ($unsigned($random(seed)) % 40 == 0) reset_pulse($sformatf("reset after random frame %0d", n));
    end

    $display("logic bench: %0d checks, %0d commits", checks, commits);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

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
  logic G2, G1, G0, CSN, SCK, SDI;
  logic RSTN = 1'b1;
  logic [3:0] GSEL;
  logic [1:0] TSEL;
  logic BYP, RFEN;
  logic [3:0] RSEL;
  wire [11:0] outputs = {GSEL, TSEL, BYP, RFEN, RSEL};

  testctl dut (
      .G2(G2),
      .G1(G1),
      .G0(G0),
      .CSN(CSN),
      .SCK(SCK),
      .SDI(SDI),
      .RSTN(RSTN),
      .GSEL(GSEL),
      .TSEL(TSEL),
      .BYP(BYP),
      .RFEN(RFEN),
      .RSEL(RSEL)
  );

  // reference model
  logic [1:0] model_route = 2'b00;
  int failures = 0;
  int checks = 0;
  int commits = 0;
  int seed = 20261225;
  logic walk_codes = 1'b0;

  // GSEL, TSEL, BYP, RFEN and RSEL as one word, in port order
  function automatic logic [11:0] expected(input logic [2:0] code, input logic [1:0] route);
    logic [3:0] tap;
    tap = 4'b0001 << code[1:0];
    if (route != 2'b00) return {4'b0001, route, 2'b10, 4'b0000};
    if (code[2]) return {4'b0000, route, 2'b01, tap};
    return {tap, route, 2'b10, 4'b0000};
  endfunction

  function automatic string fields(input logic [11:0] word);
    return $sformatf("GSEL %b TSEL %b BYP %b RFEN %b RSEL %b", word[11:8], word[7:6], word[5],
                     word[4], word[3:0]);
  endfunction

  function automatic logic frame_commits(input int length, input logic [63:0] bits);
    return length == 18 && bits[17:2] == KEY && bits[1:0] != 2'b11;
  endfunction

  task automatic check(input string label);
    logic [11:0] want;
    want = expected({G2, G1, G0}, model_route);
    checks++;
    if (outputs !== want) begin
      failures++;
      $display("FAIL %s: G=%b%b%b %s, expected %s at %0t", label, G2, G1, G0, fields(outputs),
               fields(want), $time);
    end
  endtask

  task automatic check_codes(input string label);
    for (int code = 0; code < 8; code++) begin
      {G2, G1, G0} = code[2:0];
      #10;
      check(label);
    end
  endtask

  // one frame, bits[length-1] first
  // With walk_codes set, G2 G1 G0 step through the codes while the bits
  // arrive, and the last bit brings them back to their first value, so a
  // rejected frame must leave the outputs as they were when CSN fell.
  task automatic send_frame(input int length, input logic [63:0] bits, input string label);
    logic [2:0] code;
    logic [11:0] previous;
    #(HALF_PERIOD) CSN = 1'b0;
    code = {G2, G1, G0};
    previous = outputs;
    for (int i = length - 1; i >= 0; i--) begin
      #(SDI_DELAY) SDI = bits[i];
      if (walk_codes) {G2, G1, G0} = code + 3'(i);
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
    if (!frame_commits(length, bits) && outputs !== previous) begin
      failures++;
      $display("FAIL %s: rejected frame changed %s to %s at %0t", label, fields(previous),
               fields(outputs), $time);
    end
  endtask

  // frames that must change nothing, carrying the given route
  task automatic send_invalid_frames(input logic [1:0] route, input string label);
    send_frame(17, good(route) >> 1, {label, ", first 17 bits of a frame"});
    send_frame(17, {KEY, route[1]}, {label, ", 17 bits, key and one route bit"});
    send_frame(19, {good(route), 1'b1}, {label, ", 19 bits, frame then one more bit"});
    send_frame(19, good(route), {label, ", 19 bits, one bit then a frame"});
    send_frame(18, {KEY ^ 16'h0001, route}, {label, ", wrong key, last bit"});
    send_frame(18, {KEY ^ 16'h8000, route}, {label, ", wrong key, first bit"});
    send_frame(18, {~KEY, route}, {label, ", inverted key"});
    send_frame(0, 64'd0, {label, ", CSN pulse without SCK"});
    send_frame(50, good(route), {label, ", 50 bits ending in a frame"});
    send_frame(36, {KEY, route, KEY, route}, {label, ", two frames in one"});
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
    #5 {G2, G1, G0, CSN, SCK, SDI} = 6'b000100;
    #15 RSTN = 1'b0;
    #20 RSTN = 1'b1;
    #20 check_codes("after reset");

    // each route and leaving test mode
    send_frame(18, good(2'b01), "route 01, VSTEER");
    check_codes("VSTEER route");
    send_frame(18, good(2'b00), "route 00 leaves test mode");
    check_codes("out of test mode");
    send_frame(18, good(2'b10), "route 10, VTAIL");
    check_codes("VTAIL route");
    send_frame(18, good(2'b11), "route 11 in test mode");
    check_codes("after route 11 in test mode");
    send_frame(18, good(2'b01), "route 01 from VTAIL");
    send_frame(18, good(2'b00), "route 00 from VSTEER");
    send_frame(18, good(2'b11), "route 11 out of test mode");
    check_codes("after route 11 out of test mode");

    // entering and leaving test mode from the second range
    {G2, G1, G0} = 3'b111;
    send_frame(18, good(2'b10), "VTAIL from gain -1/16");
    send_frame(18, good(2'b00), "back to gain -1/16");
    {G2, G1, G0} = 3'b100;
    send_frame(18, good(2'b01), "VSTEER from gain -1/2");
    send_frame(18, good(2'b00), "back to gain -1/2");

    // frames that must change nothing, in both ranges and in test mode
    {G2, G1, G0} = 3'b011;
    send_invalid_frames(2'b01, "gain 8");
    {G2, G1, G0} = 3'b110;
    send_invalid_frames(2'b10, "gain -1/8");
    check_codes("after rejected frames");
    send_frame(18, good(2'b10), "route 10 before rejected frames");
    {G2, G1, G0} = 3'b111;
    send_invalid_frames(2'b00, "VTAIL, G2 high");
    {G2, G1, G0} = 3'b001;
    send_invalid_frames(2'b01, "VTAIL, G2 low");
    check_codes("test mode after rejected frames");

    // codes changing while frames arrive
    walk_codes = 1'b1;
    send_frame(18, good(2'b01), "VSTEER while the code changes");
    send_invalid_frames(2'b00, "VSTEER while the code changes");
    send_frame(18, good(2'b00), "leave while the code changes");
    {G2, G1, G0} = 3'b101;
    send_invalid_frames(2'b10, "gain -1/4 while the code changes");
    walk_codes = 1'b0;

    // CSN high clears the count
    sck_pulses(7);
    send_frame(18, good(2'b01), "VSTEER frame after SCK pulses with CSN high");
    send_frame(10, good(2'b00) >> 8, "first 10 bits of a leave frame");
    send_frame(8, good(2'b00), "last 8 bits of a leave frame");
    check_codes("frame split by CSN");

    // reset clears test mode
    send_frame(18, good(2'b10), "VTAIL before reset");
    reset_pulse("reset from VTAIL");
    check_codes("after reset from VTAIL");
    {G2, G1, G0} = 3'b110;
    send_frame(18, good(2'b01), "VSTEER before reset");
    reset_pulse("reset from VSTEER, G2 high");
    send_frame(18, good(2'b01), "VSTEER after reset");
    check_codes("VSTEER after reset");

    // random frames, a third of 18 bits and the rest from 14 to 22, half with the key
    // A quarter of them step the code while they arrive.
    for (int n = 0; n < RANDOM_FRAMES; n++) begin
      if ($unsigned($random(seed)) % 3 == 0) length = 18;
      else length = 14 + ($unsigned($random(seed)) % 9);
      bits = {$random(seed), $random(seed)};
      if ($unsigned($random(seed)) % 2 == 0) bits[17:2] = KEY;
      else if ($unsigned($random(seed)) % 2 == 0) bits[length-1-:16] = KEY;
      {G2, G1, G0} = $random(seed) & 7;
      walk_codes = $unsigned($random(seed)) % 4 == 0;
      send_frame(length, bits, $sformatf("random frame %0d, %0d bits %h", n, length, bits));
      if ($unsigned($random(seed)) % 40 == 0) reset_pulse($sformatf("reset after random frame %0d", n));
    end

    $display("logic bench: %0d checks, %0d commits", checks, commits);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// Reset test of testctl: no output may be unknown once RSTN has been low
`timescale 1ns / 1ps

module testctl_reset_tb;

  // serial port idle, as the datasheet asks during the supply ramp
  logic G2 = 1'b0, G1 = 1'b1, G0 = 1'b0;
  logic CSN = 1'b1, SCK = 1'b0, SDI = 1'b0;
  logic RSTN = 1'b1;
  logic [3:0] GSEL;
  logic [1:0] TSEL;
  logic BYP, RFEN;
  logic [3:0] RSEL;
  int unknown = 0;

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

  task automatic count_unknown(input string label);
    logic [11:0] outputs;
    string names[11:0];
    outputs = {GSEL, TSEL, BYP, RFEN, RSEL};
    names = '{"GSEL3", "GSEL2", "GSEL1", "GSEL0", "TSEL1", "TSEL0", "BYP", "RFEN", "RSEL3",
              "RSEL2", "RSEL1", "RSEL0"};
    // The bit is indexed by the loop variable alone, because Icarus 13 reports
    // known bits as unknown when $isunknown takes a computed index.
    for (int i = 11; i >= 0; i--) begin
      if ($isunknown(outputs[i])) begin
        unknown++;
        $display("FAIL %s: %s is %b", label, names[i], outputs[i]);
      end
    end
  endtask

  // The flip-flops start unknown. RSTN falls after time zero, since a reset
  // held low from its declaration makes no edge and would never fire.
  initial begin
    #20 RSTN = 1'b0;
    #20 count_unknown("RSTN low");
    for (int code = 0; code < 8; code++) begin
      {G2, G1, G0} = code[2:0];
      #10 count_unknown($sformatf("RSTN low, G=%b", code[2:0]));
    end
    RSTN = 1'b1;
    #20 count_unknown("RSTN released");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

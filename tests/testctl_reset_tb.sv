// Reset test of testctl: no output may be unknown once RSTN has been low
`timescale 1ns / 1ps

module testctl_reset_tb;

  // serial port idle, as the datasheet asks during the supply ramp
  logic G1 = 1'b1, G0 = 1'b0;
  logic CSN = 1'b1, SCK = 1'b0, SDI = 1'b0;
  logic RSTN = 1'b1;
  logic [3:0] GSEL;
  logic [1:0] TSEL;
  int unknown = 0;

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

  task automatic count_unknown(input string label);
    logic [5:0] outputs;
    outputs = {GSEL, TSEL};
    for (int i = 0; i < 6; i++) begin
      if ($isunknown(outputs[i])) begin
        unknown++;
        $display("FAIL %s: %s%0d is %b", label, i < 2 ? "TSEL" : "GSEL", i < 2 ? i : i - 2,
                 outputs[i]);
      end
    end
  endtask

  // The flip-flops start unknown. RSTN falls after time zero, since a reset
  // held low from its declaration makes no edge and would never fire.
  initial begin
    #20 RSTN = 1'b0;
    #20 count_unknown("RSTN low");
    for (int code = 0; code < 4; code++) begin
      {G1, G0} = code[1:0];
      #10 count_unknown($sformatf("RSTN low, G=%b", code[1:0]));
    end
    RSTN = 1'b1;
    #20 count_unknown("RSTN released");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

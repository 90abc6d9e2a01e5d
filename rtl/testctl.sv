// Gain select and test control of the amplifier. G1 G0 pick the feedback
// tap, and GSEL drives the string's transmission gates one-hot, from gain 1
// (00) to gain 8 (11). The serial test port is not decoded yet, so CSN, SCK,
// SDI and RSTN are unused and TSEL stays at 00 with test mode off.
module testctl (
    input  logic       G1,
    input  logic       G0,
    input  logic       CSN,
    input  logic       SCK,
    input  logic       SDI,
    input  logic       RSTN,
    output logic [3:0] GSEL,
    output logic [1:0] TSEL
);

  // gain decode
  always_comb begin
    unique case ({G1, G0})
      2'b00: GSEL = 4'b0001;
      2'b01: GSEL = 4'b0010;
      2'b10: GSEL = 4'b0100;
      2'b11: GSEL = 4'b1000;
    endcase
  end

  // test mux select
  assign TSEL = 2'b00;

endmodule

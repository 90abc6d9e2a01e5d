// Gain select and test control of the amplifier. With G2 low, G1 G0 close one
// fb_string tap on GSEL for gains 1 to 8. With G2 high, BYP opens, RFEN connects
// RF and RSEL closes one RIN tap for gains -1/2 to -1/16. A 16-bit key and a
// 2-bit route shifted in on SCK while CSN is low are committed on CSN rising only
// if exactly 18 bits came with the right key, which is checked bit by bit as it
// arrives. Test mode then forces gain 1 of the first range while TSEL routes
// VSTEER or VTAIL to ATEST.
module testctl (
    input  logic       G2,
    input  logic       G1,
    input  logic       G0,
    input  logic       CSN,
    input  logic       SCK,
    input  logic       SDI,
    input  logic       RSTN,
    output logic [3:0] GSEL,
    output logic [1:0] TSEL,
    output logic       BYP,
    output logic       RFEN,
    output logic [3:0] RSEL
);

  localparam logic [15:0] KEY = 16'hA35C;
  localparam logic [4:0] FRAME_BITS = 5'd18;

  // The route code is the TSEL it drives, since TSEL0 routes VSTEER and
  // TSEL1 routes VTAIL in the test mux.
  localparam logic [1:0] ROUTE_OFF = 2'b00;
  localparam logic [1:0] ROUTE_RESERVED = 2'b11;

  logic [4:0] count;
  logic [1:0] route;
  logic count_clear_n;
  logic key_match;
  logic route_high;
  logic route_low;
  logic frame_ok;

  // bit counter, saturating one past a full frame
  // CSN high holds it at zero, so every frame counts from its own first bit.
  assign count_clear_n = RSTN & ~CSN;

  always_ff @(posedge SCK or negedge count_clear_n) begin
    if (!count_clear_n) count <= '0;
    else if (count != FRAME_BITS + 5'd1) count <= count + 5'd1;
  end

  // key compared bit by bit as it arrives, MSB first
  // Comparing each bit on arrival needs no 18-bit shift register, which keeps
  // the block at about half the flip-flops of a stored frame.
  always_ff @(posedge SCK or negedge RSTN) begin
    if (!RSTN) key_match <= 1'b0;
    else if (count == 5'd0) key_match <= SDI == KEY[15];
    else if (count < 5'd16) key_match <= key_match && SDI == KEY[5'd15 - count];
  end

  // route bits, the 17th and 18th of the frame
  always_ff @(posedge SCK or negedge RSTN) begin
    if (!RSTN) begin
      route_high <= 1'b0;
      route_low <= 1'b0;
    end else if (count == 5'd16) route_high <= SDI;
    else if (count == 5'd17) route_low <= SDI;
  end

  // frame check on every SCK edge
  // The check is registered on SCK rather than taken from the counter at CSN
  // rising, because CSN rising also clears the counter and the commit would
  // race that clear. A CSN pulse with no SCK edge commits the last frame
  // again, which changes nothing, since every SCK edge recomputes the flag and
  // RSTN clears it.
  always_ff @(posedge SCK or negedge RSTN) begin
    if (!RSTN) frame_ok <= 1'b0;
    else frame_ok <= count == FRAME_BITS - 5'd1 && key_match
                     && {route_high, SDI} != ROUTE_RESERVED;
  end

  // commit on CSN rising
  always_ff @(posedge CSN or negedge RSTN) begin
    if (!RSTN) route <= ROUTE_OFF;
    else if (frame_ok) route <= {route_high, route_low};
  end

  assign TSEL = route;

  // gain decode, first range at gain 1 in test mode
  always_comb begin
    GSEL = 4'b0000;
    BYP = 1'b1;
    RFEN = 1'b0;
    RSEL = 4'b0000;
    if (route != ROUTE_OFF) GSEL = 4'b0001;
    else if (G2) begin
      BYP = 1'b0;
      RFEN = 1'b1;
      RSEL = 4'b0001 << {G1, G0};
    end else GSEL = 4'b0001 << {G1, G0};
  end

endmodule

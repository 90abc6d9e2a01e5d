// Gain select and test control of the amplifier. With G2 low, G1 G0 close one
// fb_string tap on GSEL for gains 1 to 8. With G2 high, BYP opens, RFEN connects
// RF and RSEL closes one RIN tap for gains -1/2 to -1/16. A 16-bit key and a
// 2-bit route shifted in on SCK while CSN is low are committed on CSN rising only
// if exactly 18 bits came with the right key, and test mode then forces gain 1 of
// the first range while TSEL routes VSTEER or VTAIL to ATEST.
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

  logic [17:0] frame;
  logic [17:0] frame_next;
  logic [4:0] count;
  logic [1:0] route;
  logic count_clear_n;
  logic frame_ok;

  // frame shift register
  assign frame_next = {frame[16:0], SDI};

  always_ff @(posedge SCK or negedge RSTN) begin
    if (!RSTN) frame <= '0;
    else frame <= frame_next;
  end

  // bit counter, saturating one past a full frame
  // CSN high holds it at zero, so every frame counts from its own first bit.
  assign count_clear_n = RSTN & ~CSN;

  always_ff @(posedge SCK or negedge count_clear_n) begin
    if (!count_clear_n) count <= '0;
    else if (count != FRAME_BITS + 5'd1) count <= count + 5'd1;
  end

  // frame check on every SCK edge
  // The check is registered on SCK rather than taken from the counter at CSN
  // rising, because CSN rising also clears the counter and the commit would
  // race that clear. A CSN pulse with no SCK edge commits the last frame
  // again, which changes nothing, since every SCK edge recomputes the flag and
  // RSTN clears it.
  always_ff @(posedge SCK or negedge RSTN) begin
    if (!RSTN) frame_ok <= 1'b0;
    else frame_ok <= count == FRAME_BITS - 5'd1 && frame_next[17:2] == KEY
                     && frame_next[1:0] != ROUTE_RESERVED;
  end

  // commit on CSN rising
  always_ff @(posedge CSN or negedge RSTN) begin
    if (!RSTN) route <= ROUTE_OFF;
    else if (frame_ok) route <= frame[1:0];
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

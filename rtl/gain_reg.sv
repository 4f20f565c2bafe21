// ---------------------------------------------------------------------------
// gain_reg.sv    gain code register with make-before-break selects
// ---------------------------------------------------------------------------

module gain_reg (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        strobe,
  input  logic [3:0]  code,
  output logic [10:0] sel
);

  localparam logic [3:0] CodeMax = 4'd10;

  logic [3:0]  current_code;
  logic [3:0]  clamped_code;
  logic [10:0] current_onehot;
  logic [10:0] loaded_onehot;
  logic [10:0] sel_next;

  // Clamp and decode
  // The clamp comes before the decoder so that codes 11 to 15 still select
  // tap 10 and the bus never goes all low.
  assign clamped_code   = (code > CodeMax) ? CodeMax : code;
  assign current_onehot = 11'b1 << current_code;
  assign loaded_onehot  = 11'b1 << clamped_code;

  assign sel_next = strobe ? (current_onehot | loaded_onehot) : current_onehot;

  // Code and select flops
  // sel is taken straight from flip-flops, so the decoder's glitches stay
  // behind the flops.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      current_code <= 4'd0;
      sel          <= 11'b000_0000_0001;
    end else begin
      if (strobe) current_code <= clamped_code;
      sel <= sel_next;
    end
  end

endmodule

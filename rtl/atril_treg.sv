// Serial test register of the Atril regulator, in the vin domain.
`timescale 1ns / 1ps

module atril_treg (
    input  logic       sclk,
    input  logic       sdi,
    input  logic       sle,
    input  logic       rst_n,
    output logic       sdo,
    output logic       ff_off,
    output logic       pass_off,
    output logic       atb_en,
    output logic [1:0] atb_sel,
    output logic [2:0] ff_trim
);

  localparam logic [3:0] KEY = 4'b1010;
  localparam logic [3:0] FRAME_BITS = 4'd11;
  localparam logic [2:0] TRIM_RESET = 3'b100;   // present cancellation ratio

  localparam logic [1:0] MODE_NORMAL = 2'b00;
  localparam logic [1:0] MODE_FF_OFF = 2'b01;
  localparam logic [1:0] MODE_PASS_OFF = 2'b10;
  localparam logic [1:0] MODE_PROBE = 2'b11;

  // SHIFT SIDE, CLOCKED BY SCLK
  logic [10:0] shift;
  logic [10:0] echo;
  logic [3:0]  count;       // sclk edges since the last sle, held at 12
  logic        seen_toggle;

  // LOAD SIDE, CLOCKED BY SLE
  logic       load_toggle;

  // Each sle sets load_toggle apart from seen_toggle, and the first sclk edge after it starts a new
  // frame, so the shift side clears after every sle without an asynchronous path from sle. A plain
  // flip would bring the toggles back together after two sle pulses without a clock between them.
  logic new_frame;
  assign new_frame = (seen_toggle != load_toggle);

  // current state as a frame, read back on sdo during the next frame
  logic [1:0] mode_now;
  always_comb begin
    if (ff_off) mode_now = MODE_FF_OFF;
    else if (pass_off) mode_now = MODE_PASS_OFF;
    else if (atb_en) mode_now = MODE_PROBE;
    else mode_now = MODE_NORMAL;
  end

  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n) begin
      shift <= '0;
      echo <= '0;
      count <= '0;
      seen_toggle <= 1'b0;
    end else if (new_frame || count == 4'd0) begin
      shift <= {10'b0, sdi};
      echo <= {KEY, mode_now, atb_sel, ff_trim};
      count <= 4'd1;
      seen_toggle <= load_toggle;
    end else begin
      shift <= {shift[9:0], sdi};
      echo <= {echo[9:0], 1'b0};
      if (count != FRAME_BITS + 4'd1) count <= count + 4'd1;
    end
  end

  assign sdo = echo[10];

  // FRAME CHECK
  logic [1:0] frame_mode;
  logic [1:0] frame_node;
  logic [2:0] frame_trim;
  assign frame_mode = shift[6:5];
  assign frame_node = shift[4:3];
  assign frame_trim = shift[2:0];

  logic take;
  assign take = !new_frame && count == FRAME_BITS && shift[10:7] == KEY;

  always_ff @(posedge sle or negedge rst_n) begin
    if (!rst_n) begin
      load_toggle <= 1'b0;
      ff_off <= 1'b0;
      pass_off <= 1'b0;
      atb_en <= 1'b0;
      atb_sel <= 2'b00;
      ff_trim <= TRIM_RESET;
    end else begin
      load_toggle <= !seen_toggle;
      if (take) begin
        ff_off <= frame_mode == MODE_FF_OFF;
        pass_off <= frame_mode == MODE_PASS_OFF;
        atb_en <= frame_mode == MODE_PROBE;
        atb_sel <= frame_mode == MODE_PROBE ? frame_node : 2'b00;
        ff_trim <= frame_trim;
      end
    end
  end

endmodule

`timescale 1ps/1ps

// Stand-in for the kerfclk logic on its cosimulation ports. It presets the filter for 64 cycles of
// clk62, then enables both loops on a fixed band and code, and counts fb, tap_h and tap_o over
// windows of 64 cycles. Status bit 0 rises once a window counts 256 fb edges, bit 1 holds slip,
// and clr pulses at the start of every window.
module kerfclk_logic_cosim(input [18:0] in, output [20:0] out);
  parameter [3:0] BAND = 4'd8;
  parameter [2:0] CODE = 3'd3;

  wire clk62 = in[0];
  wire rst_n = in[1];
  wire fb = in[2];
  wire tap_h = in[3];
  wire tap_o = in[4];
  wire slip = in[5];
  wire [3:0] addr = in[9:6];
  wire [7:0] wdata = in[17:10];
  wire we = in[18];

  reg [15:0] cycle;
  reg [15:0] fb_count, tap_h_count, tap_o_count;
  reg [15:0] fb_last, tap_h_last, tap_o_last;
  reg [15:0] fb_window, tap_h_window, tap_o_window;
  reg [3:0] band;
  reg lock;

  always @(posedge fb or negedge rst_n)
    if (!rst_n) fb_count <= 0;
    else fb_count <= fb_count + 1;

  always @(posedge tap_h or negedge rst_n)
    if (!rst_n) tap_h_count <= 0;
    else tap_h_count <= tap_h_count + 1;

  always @(posedge tap_o or negedge rst_n)
    if (!rst_n) tap_o_count <= 0;
    else tap_o_count <= tap_o_count + 1;

  wire pre = rst_n && cycle < 64;
  wire hen = cycle >= 64;
  wire wide = cycle >= 128;
  wire clr = hen && cycle[5:0] == 6'd0;

  always @(posedge clk62 or negedge rst_n)
    if (!rst_n) begin
      cycle <= 0;
      band <= BAND;
      lock <= 0;
      {fb_last, tap_h_last, tap_o_last} <= 0;
      {fb_window, tap_h_window, tap_o_window} <= 0;
    end else begin
      if (cycle != 16'hffff) cycle <= cycle + 1;
      if (we && addr == 0) band <= wdata[3:0];
      if (cycle[5:0] == 6'd63) begin
        fb_window <= fb_count - fb_last;
        tap_h_window <= tap_h_count - tap_h_last;
        tap_o_window <= tap_o_count - tap_o_last;
        fb_last <= fb_count;
        tap_h_last <= tap_h_count;
        tap_o_last <= tap_o_count;
        lock <= hen && cycle > 16'd200 && fb_count - fb_last == 16'd256;
      end
    end

  reg [7:0] rdata;
  always @* begin
    case (addr)
      4'd0: rdata = {4'd0, band};
      4'd1: rdata = {6'd0, slip, lock};
      4'd2: rdata = fb_window[7:0];
      4'd3: rdata = fb_window[15:8];
      4'd4: rdata = tap_h_window[7:0];
      4'd5: rdata = tap_o_window[7:0];
      default: rdata = 8'd0;
    endcase
  end

  assign out = {rdata, clr, wide, 1'b1, pre, hen, hen, CODE, band};
endmodule

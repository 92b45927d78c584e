// Reset test of hasp_ctrl

`timescale 1ns / 1ps

module reset_tb;

  logic       clk_ref;
  logic       clk_pre;
  logic       rst_n;
  logic       fb;
  logic       wide;
  logic       ref_lost;
  logic       reg_req;
  logic       reg_we;
  logic [2:0] reg_addr;
  logic [7:0] reg_wdata;

  wire [3:0] band;
  wire       swap;
  wire       div2;
  wire [2:0] gear_p;
  wire [2:0] gear_i;
  wire       run;
  wire       pd_en;
  wire       pp_en;
  wire       pi_en;
  wire       cal;
  wire       cal_up;
  wire       cal_dn;
  wire       preset;
  wire       locked;
  wire       reg_ack;
  wire [7:0] reg_rdata;

  hasp_ctrl dut (.*);

  localparam int RESET_CYCLES = 10;
  localparam int RUN_CYCLES   = 5;

  int after_reset;
  int after_cycles;

  // reference edges at 4 ns + n * 40 ns, clk_pre near 50 MHz
  initial begin
    clk_ref = 1'b0;
    #4;
    forever begin
      clk_ref = 1'b1;
      #20;
      clk_ref = 1'b0;
      #20;
    end
  end

  initial begin
    clk_pre = 1'b0;
    forever #10.3 clk_pre = !clk_pre;
  end

  // drive every input
  initial begin
    rst_n     = 1'b0;
    fb        = 1'b0;
    wide      = 1'b0;
    ref_lost  = 1'b0;
    reg_req   = 1'b0;
    reg_we    = 1'b0;
    reg_addr  = 3'd0;
    reg_wdata = 8'h00;
  end

  always @(negedge clk_ref)
    fb = !fb;

  // count unknown bits, naming each output that has one
  function automatic int unknown_in(input string name, input logic [7:0] value, input int width);
    int total;
    total = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        total++;
    if (total > 0)
      $display("reset_tb: %s has %0d unknown bits (%b)", name, total, value);
    return total;
  endfunction

  function automatic int unknown_outputs();
    return unknown_in("band", {4'd0, band}, 4)
         + unknown_in("swap", {7'd0, swap}, 1)
         + unknown_in("div2", {7'd0, div2}, 1)
         + unknown_in("gear_p", {5'd0, gear_p}, 3)
         + unknown_in("gear_i", {5'd0, gear_i}, 3)
         + unknown_in("run", {7'd0, run}, 1)
         + unknown_in("pd_en", {7'd0, pd_en}, 1)
         + unknown_in("pp_en", {7'd0, pp_en}, 1)
         + unknown_in("pi_en", {7'd0, pi_en}, 1)
         + unknown_in("cal", {7'd0, cal}, 1)
         + unknown_in("cal_up", {7'd0, cal_up}, 1)
         + unknown_in("cal_dn", {7'd0, cal_dn}, 1)
         + unknown_in("preset", {7'd0, preset}, 1)
         + unknown_in("locked", {7'd0, locked}, 1)
         + unknown_in("reg_ack", {7'd0, reg_ack}, 1)
         + unknown_in("reg_rdata", reg_rdata, 8);
  endfunction

  // release reset 10 ns after a reference edge, then check twice
  initial begin
    $display("reset_tb: reset held for %0d reference cycles", RESET_CYCLES);
    repeat (RESET_CYCLES) @(posedge clk_ref);
    #10;
    rst_n = 1'b1;
    #1;
    after_reset = unknown_outputs();
    $display("reset_tb: released, %0d unknown output bits", after_reset);

    repeat (RUN_CYCLES) @(posedge clk_ref);
    #1;
    after_cycles = unknown_outputs();
    $display("reset_tb: after %0d reference cycles, %0d unknown output bits", RUN_CYCLES, after_cycles);

    $display("unknown_after_reset = %0d", after_reset);
    $display("unknown_after_cycles = %0d", after_cycles);
    $display("unknown_bits = %0d", after_reset + after_cycles);
    $finish;
  end

endmodule

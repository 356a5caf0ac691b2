`timescale 1ns / 1ps

// Q is left unknown throughout, as the macro's is at power-up.
module tb_trim_reset;

  logic clk = 1'b0, clk_run = 1'b0, rst_n = 1'b1, start = 1'b0;
  wire clk_en, cs, we, done, fail;
  wire [3:0] a;
  wire [15:0] d;
  wire [2:0] trim, code;
  wire [15:0] q = 'x;

  always #2.5 if (clk_run) clk = ~clk;

  trim_search dut (.clk, .rst_n, .start, .clk_en, .cs, .we, .a, .d, .trim, .q, .code, .done,
                   .fail);

  wire [30:0] outs = {clk_en, cs, we, a, d, trim, code, done, fail};
  integer samples = 0, unknown = 0;

  task automatic sample(input string when);
    integer n;
    n = 0;
    for (int i = 0; i < $bits(outs); i++) if ($isunknown(outs[i])) n++;
    samples++;
    unknown += n;
    if (n != 0) $display("UNKNOWN %s: %0d output bits x or z (%b)", when, n, outs);
  endtask

  initial begin
    // asserted with the clock stopped: every output known at once
    #1 rst_n = 1'b0;
    #1 sample("reset asserted, clock stopped");
    clk_run = 1'b1;
    repeat (4) begin
      @(posedge clk);
      #1 sample("in reset, clock running");
    end
    @(negedge clk) rst_n = 1'b1;
    repeat (20) begin
      @(posedge clk);
      #1 sample("after release, before start");
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $display("END reset");
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module tb_march_reset;

  logic clk = 1'b0;
  logic rst = 1'b1;
  logic start = 1'b0;
  logic mem_clk, mem_we;
  logic [3:0] mem_addr;
  logic [15:0] mem_din, mem_q;
  logic [2:0] mem_code;
  logic busy, done, fail_found, pass_all;
  logic [2:0] fail_code;
  logic [7:0] code_failed;

  rs_march dut (
    .clk, .rst, .start,
    .mem_clk, .mem_addr, .mem_we, .mem_din, .mem_code, .mem_q,
    .busy, .done, .fail_found, .fail_code, .pass_all, .code_failed
  );

  rs_model macro (
    .clk(mem_clk), .addr(mem_addr), .we(mem_we), .din(mem_din), .code(mem_code), .q(mem_q)
  );

  always #5 clk = ~clk;

  // OUTPUTS
  // A bit counts once, however often it is seen unknown.
  logic [39:0] outputs, unknown;

  assign outputs = {mem_clk, mem_addr, mem_we, mem_din, mem_code,
                    busy, done, fail_found, fail_code, pass_all, code_failed};

  task automatic watch(input int cycles, input string stage);
    for (int cycle = 0; cycle < cycles; cycle++) begin
      @(negedge clk);
      for (int index = 0; index < 40; index++)
        if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
          if (!unknown[index])
            $display("unknown output bit %0d %s", index, stage);
          unknown[index] = 1'b1;
        end
    end
  endtask

  // CASES
  // Every register starts unknown and the macro's q is unknown until its first read.
  initial begin
    unknown = '0;

    // reset from power-up, start held low
    start = 1'b0;
    repeat (2) @(posedge clk);
    rst <= 1'b0;
    watch(40, "after reset from power-up");

    // reset in the middle of a sweep, with start still held
    @(posedge clk);
    start <= 1'b1;
    repeat (700) @(posedge clk);
    rst <= 1'b1;
    @(posedge clk);
    rst <= 1'b0;
    start <= 1'b0;
    watch(40, "after reset during a sweep");

    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule

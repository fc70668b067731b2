// Replays the read bench's cycles on the model and prints its access time.
`timescale 1ps / 1fs

module tb_read;

  // CYCLES
  // One line a cycle in the cycles file: write (0 or 1), row, word (hex),
  // checked (0 or 1). The preset file holds the 16 words before the run.
  localparam int MOST_CYCLES = 64;

  logic       cycle_write [MOST_CYCLES];
  logic [3:0] cycle_row [MOST_CYCLES];
  logic [15:0] cycle_word [MOST_CYCLES];
  logic       cycle_checked [MOST_CYCLES];
  logic [15:0] preset [16];
  int cycles;

  real period_ps = 5000.0;
  real high_ps = 1000.0;
  real start_ps = 2000.0;
  real sample_before_ps = 100.0;
  int strobe_code = 7;

  logic clk = 1'b0;
  logic [3:0] addr = '0;
  logic we = 1'b0;
  logic [15:0] din = '0;
  logic [2:0] code;
  logic [15:0] q;

  rs_model dut (.clk(clk), .addr(addr), .we(we), .din(din), .code(code), .q(q));

  // FILES
  task automatic load(input string cycles_path, input string preset_path);
    int file, write_flag, row, checked_flag, found;
    logic [15:0] word;
    file = $fopen(cycles_path, "r");
    if (file == 0)
      $fatal(1, "tb_read: cannot open cycles file '%s'", cycles_path);
    cycles = 0;
    while (!$feof(file) && cycles < MOST_CYCLES) begin
      found = $fscanf(file, "%d %d %h %d\n", write_flag, row, word, checked_flag);
      if (found == 4) begin
        cycle_write[cycles] = write_flag != 0;
        cycle_row[cycles] = row;
        cycle_word[cycles] = word;
        cycle_checked[cycles] = checked_flag != 0;
        cycles++;
      end else if (found != -1) begin
        $fatal(1, "tb_read: cycle %0d of '%s' is not four numbers", cycles, cycles_path);
      end
    end
    $fclose(file);
    if (cycles == 0)
      $fatal(1, "tb_read: no cycles in '%s'", cycles_path);

    file = $fopen(preset_path, "r");
    if (file == 0)
      $fatal(1, "tb_read: cannot open preset file '%s'", preset_path);
    for (int row_index = 0; row_index < 16; row_index++) begin
      found = $fscanf(file, "%h\n", word);
      if (found != 1)
        $fatal(1, "tb_read: preset word %0d of '%s' is missing", row_index, preset_path);
      preset[row_index] = word;
    end
    $fclose(file);
  endtask

  // RUN
  int errors = 0;
  real access_ps = 0.0;
  string cycles_path, preset_path;

  initial begin
    if (!$value$plusargs("cycles=%s", cycles_path))
      $fatal(1, "tb_read: +cycles=FILE is required");
    if (!$value$plusargs("preset=%s", preset_path))
      $fatal(1, "tb_read: +preset=FILE is required");
    void'($value$plusargs("period_ps=%f", period_ps));
    void'($value$plusargs("high_ps=%f", high_ps));
    void'($value$plusargs("start_ps=%f", start_ps));
    void'($value$plusargs("code=%d", strobe_code));
    code = strobe_code;
    load(cycles_path, preset_path);

    // The model fills its memory with x at time 0, so the preset follows.
    #1;
    for (int row_index = 0; row_index < 16; row_index++)
      dut.memory[row_index] = preset[row_index];

    // Inputs are set one clock-high time ahead of each rising edge.
    for (int index = 0; index < cycles; index++) begin
      if (index == 0)
        #(start_ps - 1.0 - high_ps);
      addr = cycle_row[index];
      we = cycle_write[index];
      din = cycle_write[index] ? cycle_word[index] : '0;
      #(high_ps);
      clk = 1'b1;
      #(high_ps);
      clk = 1'b0;
      #(period_ps - high_ps - high_ps - sample_before_ps);
      if (cycle_checked[index] && !cycle_write[index]) begin
        if (q !== cycle_word[index])
          errors++;
        if (dut.access_ps > access_ps)
          access_ps = dut.access_ps;
      end
      #(sample_before_ps);
    end

    $display("access_ps = %.3f", access_ps);
    $display("commit_dv_mv = %.3f", dut.commit_dv_mv(strobe_code));
    $display("commit_dv_code1_mv = %.3f", dut.commit_dv_mv(1));
    $display("errors = %0d", errors);
    $display("reads = %0d", dut.reads);
    $display("early_edges = %0d", dut.early_edges);
    $finish;
  end

endmodule

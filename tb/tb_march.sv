`timescale 1ns / 1ps

module tb_march;

  localparam int READS_PER_POLARITY = 80;   // 5 reads a word, 16 words, over both backgrounds
  localparam int OPERATIONS_PER_CODE = 320;
  localparam int RUN_LIMIT = 8000;          // system clocks allowed for one sweep
  localparam real CERTAIN = 0.999;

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

  int failures = 0;
  int near_dies = 0;

  // EXPECTED OPERATIONS
  // One entry a macro cycle: {code, we, addr, din}, din compared in writes only.
  logic [23:0] expected [$];
  int sequence_errors;
  int timing_errors;

  task automatic add_element(input logic [2:0] code, input logic down,
                             input int reads_as, input int writes_as, input logic background);
    logic [3:0] address;
    for (int word = 0; word < 16; word++) begin
      address = down ? 4'(15 - word) : 4'(word);
      if (reads_as >= 0)
        expected.push_back({code, 1'b0, address, {16{1'(reads_as) ^ background}}});
      if (writes_as >= 0)
        expected.push_back({code, 1'b1, address, {16{1'(writes_as) ^ background}}});
    end
  endtask

  task automatic build_sequence();
    expected.delete();
    for (int code = 7; code >= 0; code--)
      for (int background = 0; background < 2; background++) begin
        add_element(3'(code), 1'b0, -1, 0, 1'(background));
        add_element(3'(code), 1'b0, 0, 1, 1'(background));
        add_element(3'(code), 1'b0, 1, 0, 1'(background));
        add_element(3'(code), 1'b1, 0, 1, 1'(background));
        add_element(3'(code), 1'b1, 1, 0, 1'(background));
        add_element(3'(code), 1'b0, 0, -1, 1'(background));
      end
  endtask

  // MACRO PIN MONITOR
  // Checks every macro cycle against March C- and the datasheet's clock high
  // time, and that q is taken at least 3.5 ns after the macro's edge.
  realtime rise_time = -1.0e9;
  realtime q_change_time = 0.0;
  logic [23:0] seen, wanted;

  always @(posedge mem_clk) begin
    rise_time = $realtime;
    seen = {mem_code, mem_we, mem_addr, mem_din};
    if (expected.size() == 0)
      sequence_errors++;
    else begin
      wanted = expected.pop_front();
      if (!mem_we)
        seen[15:0] = wanted[15:0];
      if (seen !== wanted)
        sequence_errors++;
    end
  end

  always @(negedge mem_clk)
    if ($realtime - rise_time < 1.0)
      timing_errors++;

  always @(mem_q)
    q_change_time = $realtime;

  always @(posedge clk)
    if (!rst && dut.read_launched && dut.phase == 1'b0)
      if ($realtime - rise_time < 3.5 || q_change_time >= $realtime)
        timing_errors++;

  // PREDICTION
  // Tail of the unit normal distribution, erfc after Numerical Recipes
  // (fractional error under 1.2e-7).
  function automatic real normal_tail(input real x);
    real z, t, erfc;
    z = (x < 0.0 ? -x : x) / $sqrt(2.0);
    t = 1.0 / (1.0 + 0.5 * z);
    erfc = t * $exp(-z * z - 1.26551223 + t * (1.00002368 + t * (0.37409196 + t * (0.09678418 +
           t * (-0.18628806 + t * (0.27886807 + t * (-1.13520398 + t * (1.48851587 +
           t * (-0.82215223 + t * 0.17087277)))))))));
    return x >= 0.0 ? 0.5 * erfc : 1.0 - 0.5 * erfc;
  endfunction

  function automatic real log_survival(input real margin_mv, input real noise_mv);
    real p;
    if (noise_mv > 0.0)
      p = normal_tail(margin_mv / noise_mv);
    else
      p = margin_mv > 0.0 ? 0.0 : 1.0;
    return p >= 1.0 - 1.0e-15 ? -1.0e6 : $ln(1.0 - p);
  endfunction

  // Chance that at least one of the code's reads fails on this die: a stored
  // 1 fails when noise falls under offset - dv, a stored 0 when it rises over
  // offset + dv, and every column reads each polarity 80 times.
  function automatic real fail_chance(input int code);
    real dv_mv, log_pass;
    dv_mv = macro.commit_dv_mv(code);
    log_pass = 0.0;
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      log_pass += READS_PER_POLARITY * log_survival(dv_mv - macro.offset_mv[bit_index], macro.noise_mv);
      log_pass += READS_PER_POLARITY * log_survival(dv_mv + macro.offset_mv[bit_index], macro.noise_mv);
    end
    return 1.0 - $exp(log_pass);
  endfunction

  // ONE DIE
  task automatic run_die(input string name, input int seed, input int stuck_word,
                         input int stuck_bit, input logic stuck_value, input logic stuck_only);
    int cycles, reads_before, die_failures, highest;
    real chance [8];
    real largest_mv;
    logic [7:0] must_fail, may_fail;

    macro.new_die(seed);
    if (stuck_word >= 0)
      macro.stick(stuck_word, stuck_bit, stuck_value);
    build_sequence();
    sequence_errors = 0;
    timing_errors = 0;
    reads_before = macro.reads;
    die_failures = 0;

    largest_mv = 0.0;
    for (int bit_index = 0; bit_index < 16; bit_index++) begin
      if (macro.offset_mv[bit_index] > largest_mv)
        largest_mv = macro.offset_mv[bit_index];
      if (-macro.offset_mv[bit_index] > largest_mv)
        largest_mv = -macro.offset_mv[bit_index];
    end

    for (int code = 0; code < 8; code++) begin
      chance[code] = fail_chance(code);
      must_fail[code] = chance[code] >= CERTAIN;
      may_fail[code] = chance[code] > 1.0 - CERTAIN;
    end

    // A stuck cell fails every code, whatever the offsets.
    if (stuck_word >= 0) begin
      must_fail = 8'hFF;
      may_fail = 8'hFF;
    end

    @(posedge clk);
    start <= 1'b1;
    @(posedge clk);
    start <= 1'b0;
    @(posedge clk);
    cycles = 0;
    while (!done && cycles < RUN_LIMIT) begin
      @(posedge clk);
      cycles++;
    end

    // SEQUENCE AND TIMING
    if (!done) die_failures++;
    if (sequence_errors != 0 || expected.size() != 0) die_failures++;
    if (timing_errors != 0) die_failures++;
    if (macro.early_edges != 0) die_failures++;
    if (macro.reads - reads_before != 8 * OPERATIONS_PER_CODE / 2) die_failures++;

    // FLAGS
    highest = -1;
    for (int code = 0; code < 8; code++)
      if (code_failed[code] === 1'b1)
        highest = code;
    if (fail_found !== (highest >= 0)) die_failures++;
    if (pass_all !== (highest < 0)) die_failures++;
    if (highest >= 0 && fail_code !== 3'(highest)) die_failures++;

    // AGAINST THE PREDICTION
    if (code_failed[0] !== 1'b1) die_failures++;
    if ((code_failed & must_fail) !== must_fail) die_failures++;
    if ((code_failed & ~may_fail) !== 8'h00) die_failures++;
    if (stuck_only && fail_code !== 3'd7) die_failures++;
    if (must_fail != may_fail) near_dies++;

    $display("die %s seed %0d: largest offset %0.2f mV, flagged code %0d, failed codes %b, must fail %b, may fail %b, %0d failed checks",
             name, seed, largest_mv, fail_code, code_failed, must_fail, may_fail, die_failures);
    for (int code = 7; code >= 0; code--)
      $display("  code %0d: dv %0.2f mV, chance of a failed read %0.6f", code, macro.commit_dv_mv(code), chance[code]);
    failures += die_failures;
  endtask

  // CASES
  initial begin
    repeat (4) @(posedge clk);
    rst <= 1'b0;
    repeat (2) @(posedge clk);

    for (int seed = 1; seed <= 24; seed++)
      run_die("offsets", seed, -1, 0, 1'b0, 1'b0);
    run_die("stuck_at_0", 25, 5, 9, 1'b0, 1'b1);
    run_die("stuck_at_1", 26, 12, 3, 1'b1, 1'b1);

    $display("dies with a code near the boundary: %0d", near_dies);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

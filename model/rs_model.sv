// Real-number model of the rusense read path: strobe and wordline timing by code, bitline slew, latch delay, offset and noise.
`timescale 1ps / 1fs

module rs_model (
  input  logic        clk,
  input  logic [3:0]  addr,
  input  logic        we,
  input  logic [15:0] din,
  input  logic [2:0]  code,
  output logic [15:0] q
);

  localparam int WORDS = 16;
  localparam int BITS = 16;

  // PARAMETERS
  // The model bench's figures at tt_1v80_25 (signoff sim, extracted slice,
  // run of 2026-12-26) and the offset and noise of the CI runs there before
  // the se driver change. The bench overrides each one with +name=value from
  // block runs at its corner.
  real t_se0_ps = 1105.7;      // clk to se at code 0
  real step_ps = 114.77;       // strobe line step T
  real delta_ps = 41.91;       // wordline line step is T - delta
  real t_wl0_ps = 1129.1;      // clk to data wordline, extrapolated to code 0
  real slew_mv_ps = 0.9568;    // bitline slew s
  real window_ps = 84.54;      // integration window t_w after se
  real kick_ps = 67.66;        // wordline 50% to the bitlines parting, t_k
  real kept_share = 0.4551;    // share a of s's differential left at the commit point
  real tau_l_ps = 26.0;        // latch time constant
  real t0_ps = 145.4;          // latch fixed delay
  real swing_mv = 900.0;       // latch output swing
  real t_out_ps = 245.0;       // amplifier output to q into 10 fF
  real offset_mean_mv = 1.44;  // systematic offset
  real offset_sigma_mv = 5.09; // random offset of one column
  real noise_mv = 0.94;        // input-referred rms noise
  real cycle_ps = 3000.0;      // least time from one clk edge to the next
  int seed = 1;

  // STATE
  logic [BITS-1:0] memory [WORDS];
  logic [BITS-1:0] stuck_mask [WORDS];
  logic [BITS-1:0] stuck_value [WORDS];
  real offset_mv [BITS];
  int noise_seed;
  real last_edge_ps;
  real access_ps;              // slowest bit of the last read, clk to q
  int reads;
  int early_edges;             // edges that came within cycle_ps of the one before

  // DIE
  // Each column's offset is one draw of a normal distribution; a die is a seed.
  int die_state;

  task automatic new_die(input int die_seed);
    die_state = die_seed;
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      offset_mv[bit_index] = offset_mean_mv + offset_sigma_mv * $dist_normal(die_state, 0, 1000000) / 1.0e6;
    noise_seed = die_seed + 7919;
    for (int word = 0; word < WORDS; word++) begin
      stuck_mask[word] = '0;
      stuck_value[word] = '0;
    end
  endtask

  task automatic stick(input int word, input int bit_index, input logic value);
    stuck_mask[word][bit_index] = 1'b1;
    stuck_value[word][bit_index] = value;
  endtask

  // TIMING BY CODE
  function automatic real se_time_ps(input int strobe_code);
    return t_se0_ps + strobe_code * step_ps;
  endfunction

  // Code 0 holds the data wordline low in a read. The wordline's edge first
  // lifts both bitlines, so they only part kick_ps after its 50% point, and
  // the strobe takes part of the differential back before the commit point
  // (kept_share).
  function automatic real commit_dv_mv(input int strobe_code);
    real developing_ps;
    if (strobe_code == 0)
      return 0.0;
    developing_ps = se_time_ps(strobe_code) + window_ps - (t_wl0_ps + strobe_code * (step_ps - delta_ps)) - kick_ps;
    return developing_ps > 0.0 ? kept_share * slew_mv_ps * developing_ps : 0.0;
  endfunction

  function automatic real latch_ps(input real input_mv);
    real size_mv;
    size_mv = input_mv < 0.0 ? -input_mv : input_mv;
    if (size_mv < 1.0e-3)
      size_mv = 1.0e-3;
    return t0_ps + tau_l_ps * $ln(swing_mv / size_mv);
  endfunction

  initial begin
    void'($value$plusargs("t_se0_ps=%f", t_se0_ps));
    void'($value$plusargs("step_ps=%f", step_ps));
    void'($value$plusargs("delta_ps=%f", delta_ps));
    void'($value$plusargs("t_wl0_ps=%f", t_wl0_ps));
    void'($value$plusargs("slew_mv_ps=%f", slew_mv_ps));
    void'($value$plusargs("window_ps=%f", window_ps));
    void'($value$plusargs("kick_ps=%f", kick_ps));
    void'($value$plusargs("kept_share=%f", kept_share));
    void'($value$plusargs("tau_l_ps=%f", tau_l_ps));
    void'($value$plusargs("t0_ps=%f", t0_ps));
    void'($value$plusargs("swing_mv=%f", swing_mv));
    void'($value$plusargs("t_out_ps=%f", t_out_ps));
    void'($value$plusargs("offset_mean_mv=%f", offset_mean_mv));
    void'($value$plusargs("offset_sigma_mv=%f", offset_sigma_mv));
    void'($value$plusargs("noise_mv=%f", noise_mv));
    void'($value$plusargs("cycle_ps=%f", cycle_ps));
    void'($value$plusargs("seed=%d", seed));
    for (int word = 0; word < WORDS; word++)
      memory[word] = 'x;
    q = 'x;
    last_edge_ps = -1.0e9;
    access_ps = 0.0;
    reads = 0;
    early_edges = 0;
    new_die(seed);
  end

  // CYCLE
  logic [3:0] word;
  int strobe_code;
  logic [BITS-1:0] stored;
  real dv_mv, input_mv, delay_ps;

  always @(posedge clk) begin
    word = addr;
    strobe_code = code;

    if ($realtime - last_edge_ps < cycle_ps)
      early_edges++;
    last_edge_ps = $realtime;

    if (we === 1'b1) begin
      memory[word] = (din & ~stuck_mask[word]) | (stuck_value[word] & stuck_mask[word]);
    end else begin
      stored = (memory[word] & ~stuck_mask[word]) | (stuck_value[word] & stuck_mask[word]);
      dv_mv = commit_dv_mv(strobe_code);
      access_ps = 0.0;
      reads++;
      for (int bit_index = 0; bit_index < BITS; bit_index++) begin
        if (stored[bit_index] === 1'bx) begin
          q[bit_index] <= #(se_time_ps(strobe_code) + latch_ps(0.0) + t_out_ps) 1'bx;
          continue;
        end
        input_mv = (stored[bit_index] ? dv_mv : -dv_mv) - offset_mv[bit_index] + noise_mv * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
        delay_ps = se_time_ps(strobe_code) + latch_ps(input_mv) + t_out_ps;
        if (delay_ps > access_ps)
          access_ps = delay_ps;
        q[bit_index] <= #(delay_ps) input_mv > 0.0;
      end
    end
  end

endmodule

// The March C- test-mode sequencer sweeps the strobe code down from 7 and reports the first failing code.
`timescale 1ns / 1ps

module rs_march (
  input  logic        clk,             // system clock, 100 MHz
  input  logic        rst,             // synchronous, active high
  input  logic        start,
  output logic        mem_clk,
  output logic [3:0]  mem_addr,
  output logic        mem_we,
  output logic [15:0] mem_din,
  output logic [2:0]  mem_code,
  input  logic [15:0] mem_q,
  output logic        busy,
  output logic        done,
  output logic        fail_found,
  output logic [2:0]  fail_code,       // first failing code, valid with fail_found
  output logic        pass_all,        // no code failed, valid with done
  output logic [7:0]  code_failed      // one bit a code
);

  localparam logic [2:0] DEFAULT_CODE = 3'd7;
  localparam logic [2:0] LAST_ELEMENT = 3'd5;

  // SWEEP STATE
  logic       running;
  logic       phase;                   // 0 sets the macro's inputs, 1 raises its clock
  logic [2:0] code;
  logic       background;              // 0 writes 16'h0000 as w0, 1 writes 16'hFFFF
  logic [2:0] element;
  logic       operation;
  logic [3:0] word;

  // READ PIPELINE
  logic       read_launched;
  logic       read_expect;
  logic [2:0] read_code;
  logic       check;
  logic       check_expect;
  logic [2:0] check_code;
  logic [15:0] q_sample;

  // MARCH C- ELEMENTS
  // 0 up(w0), 1 up(r0,w1), 2 up(r1,w0), 3 down(r0,w1), 4 down(r1,w0), 5 up(r0)
  logic is_read, data_bit, last_operation, last_word, descending;

  always_comb begin
    is_read = element != 3'd0 && operation == 1'b0;
    descending = element == 3'd3 || element == 3'd4;
    if (is_read)
      data_bit = (element == 3'd2 || element == 3'd4) ^ background;
    else
      data_bit = (element == 3'd1 || element == 3'd3) ^ background;
    last_operation = element == 3'd0 || element == LAST_ELEMENT || operation == 1'b1;
    last_word = word == 4'd15;
  end

  // SEQUENCE
  always_ff @(posedge clk) begin
    if (rst) begin
      running <= 1'b0;
      phase <= 1'b0;
      code <= DEFAULT_CODE;
      background <= 1'b0;
      element <= 3'd0;
      operation <= 1'b0;
      word <= 4'd0;
      read_launched <= 1'b0;
      read_expect <= 1'b0;
      read_code <= DEFAULT_CODE;
      mem_clk <= 1'b0;
      mem_addr <= 4'd0;
      mem_we <= 1'b0;
      mem_din <= 16'h0000;
      mem_code <= DEFAULT_CODE;
    end else if (start && !busy) begin
      running <= 1'b1;
      phase <= 1'b0;
      code <= DEFAULT_CODE;
      background <= 1'b0;
      element <= 3'd0;
      operation <= 1'b0;
      word <= 4'd0;
      read_launched <= 1'b0;
    end else if (phase == 1'b0) begin
      // Inputs move with the macro's clock low, half a macro cycle before its rising edge.
      mem_clk <= 1'b0;
      read_launched <= 1'b0;
      if (running) begin
        mem_addr <= descending ? ~word : word;
        mem_we <= !is_read;
        mem_din <= {16{data_bit}};
        mem_code <= code;
        read_launched <= is_read;
        read_expect <= data_bit;
        read_code <= code;
        phase <= 1'b1;
      end
    end else begin
      mem_clk <= 1'b1;
      phase <= 1'b0;
      if (!last_operation)
        operation <= 1'b1;
      else begin
        operation <= 1'b0;
        word <= word + 4'd1;
        if (last_word) begin
          if (element != LAST_ELEMENT)
            element <= element + 3'd1;
          else begin
            element <= 3'd0;
            background <= !background;
            if (background) begin
              code <= code - 3'd1;
              if (code == 3'd0)
                running <= 1'b0;
            end
          end
        end
      end
    end
  end

  // CHECK
  logic mismatch;
  assign mismatch = check && |(q_sample ^ {16{check_expect}});

  // q is taken one system clock after the macro's rising edge and compared
  // one clock later, so the compare sees only a register.
  always_ff @(posedge clk) begin
    if (rst) begin
      check <= 1'b0;
      check_expect <= 1'b0;
      check_code <= DEFAULT_CODE;
      q_sample <= 16'h0000;
      busy <= 1'b0;
      done <= 1'b0;
      fail_found <= 1'b0;
      fail_code <= 3'd0;
      pass_all <= 1'b0;
      code_failed <= 8'h00;
    end else if (start && !busy) begin
      check <= 1'b0;
      busy <= 1'b1;
      done <= 1'b0;
      fail_found <= 1'b0;
      fail_code <= 3'd0;
      pass_all <= 1'b0;
      code_failed <= 8'h00;
    end else begin
      check <= 1'b0;
      if (read_launched && phase == 1'b0) begin
        q_sample <= mem_q;
        check <= 1'b1;
        check_expect <= read_expect;
        check_code <= read_code;
      end

      // Written without an if, so an unknown q in simulation reaches the flags.
      code_failed[check_code] <= code_failed[check_code] | mismatch;
      fail_found <= fail_found | mismatch;
      fail_code <= mismatch && !fail_found ? check_code : fail_code;

      if (busy && !running && !read_launched && !check) begin
        busy <= 1'b0;
        done <= 1'b1;
        pass_all <= !fail_found;
      end
    end
  end

endmodule

`timescale 1ps / 1ps

module reset_tb;

  import kalvex_pkg::STATUS_IDLE;

  localparam int HALF_PERIOD = 320;

  // release timing of kalvex_logic and deser, in rising ckdiv edges
  localparam int DIV_RELEASE_EDGE = 2;
  localparam int WORD_RELEASE_ENABLED_EDGE = 2;
  localparam int CKWORD_START_EDGES = 3;

  // check windows after each release
  localparam int CKWORD_PERIODS = 8;
  localparam int HELD_EDGES = 4;

  logic        ckdiv = 1'b0;
  logic        running = 1'b1;
  logic        rstb;
  logic [7:0]  dout = '0;
  logic [7:0]  eout = '0;
  logic [4:0]  bus_addr = '0;
  logic [31:0] bus_wdata = '0;
  logic        bus_we = 1'b0;

  logic [31:0] bus_rdata;
  logic        ckword;
  logic [2:0]  ctle;
  logic [5:0]  tap1, tap2, trim_de, trim_ee, trim_do, trim_eo, thr;
  logic        tap2_neg, thr_neg, cal;
  logic [3:0]  status;
  logic [15:0] pattern;

  kalvex_logic dut (
    .ckdiv, .rstb, .dout, .eout,
    .bus_addr, .bus_wdata, .bus_we, .bus_rdata, .ckword,
    .ctle, .tap1, .tap2, .tap2_neg, .trim_de, .trim_ee, .trim_do, .trim_eo, .thr, .thr_neg, .cal,
    .status, .pattern
  );

  always #HALF_PERIOD if (running) ckdiv = !ckdiv;

  // every output bit, one vector
  wire [100:0] outputs = {bus_rdata, ckword, ctle, tap1, tap2, tap2_neg, trim_de, trim_ee, trim_do, trim_eo,
                          thr, thr_neg, cal, status, pattern};

  logic [100:0] unknown;

  function automatic logic [100:0] unknown_bits(logic [100:0] value);
    logic [100:0] flags;
    for (int index = 0; index < $bits(value); index++)
      flags[index] = $isunknown(value[index]);
    return flags;
  endfunction

  // the data words change on falling ckdiv edges, as the demux drives them
  always @(negedge ckdiv) begin
    dout <= {dout[6:0], !dout[7]};
    eout <= {eout[6:0], dout[7]};
  end

  // reset values, one flag per output in port order
  localparam logic [14:0] CKWORD = 15'b1 << 13;
  localparam logic [14:0] EVERY_OUTPUT = '1;


  string output_names [15] = '{"pattern", "status", "cal", "thr_neg", "thr", "trim_eo", "trim_do",
                               "trim_ee", "trim_de", "tap2_neg", "tap2", "tap1", "ctle", "ckword", "bus_rdata"};

  logic [14:0] wrong = '0;
  int          release_order_errors = 0;
  int          ckword_start_errors = 0;

  function automatic logic [14:0] mismatches();
    return {bus_rdata !== '0, ckword !== 1'b0, ctle !== '0, tap1 !== '0, tap2 !== '0, tap2_neg !== 1'b0,
            trim_de !== '0, trim_ee !== '0, trim_do !== '0, trim_eo !== '0, thr !== '0,
            thr_neg !== 1'b0, cal !== 1'b0, status !== STATUS_IDLE, pattern !== '0};
  endfunction

  task automatic check_values(logic [14:0] judged);
    logic [14:0] found;
    found = mismatches() & judged;
    for (int index = 0; index < 15; index++)
      if (found[index] && !wrong[index])
        $display("reset_tb: %s off its reset value at %0t ps", output_names[index], $time);
    wrong = wrong | found;
  endtask

  task automatic check_resets_asserted();
    if (dut.div_rst_n !== 1'b0 || dut.word_rst_n !== 1'b0 || dut.word_clear_n !== 1'b0) begin
      $display("reset_tb: a reset is released while rstb is low at %0t ps", $time);
      release_order_errors++;
    end
  endtask

  // edges counted from the rise of rstb
  int     edges_since_release = 0;
  int     enabled_edges = 0;
  logic   edge_enabled = 1'b0;
  longint ckdiv_rise_time = -1;

  always @(posedge rstb) edges_since_release = 0;

  // the word synchronizer loads on edges with word_en high, counted once div_rst_n is high
  always @(posedge ckdiv) begin
    ckdiv_rise_time = $time;
    edge_enabled = dut.div_rst_n === 1'b1 && dut.word_en === 1'b1;
    if (rstb) edges_since_release++;
    if (edge_enabled) enabled_edges++;
  end

  always @(negedge dut.div_rst_n) enabled_edges = 0;

  // release record of one rstb release, -1 until seen
  int   div_release_edge, word_release_edge, clear_release_edge;
  int   word_release_enabled, clear_release_enabled;
  logic word_release_timed, clear_release_timed;
  int   release_faults;

  task automatic clear_release_record();
    div_release_edge = -1;
    word_release_edge = -1;
    clear_release_edge = -1;
    word_release_enabled = -1;
    clear_release_enabled = -1;
    word_release_timed = 1'b0;
    clear_release_timed = 1'b0;
    release_faults = 0;
  endtask

  always @(posedge dut.div_rst_n) begin
    if (!rstb || div_release_edge != -1 || $time != ckdiv_rise_time) release_faults++;
    div_release_edge = edges_since_release;
  end

  always @(posedge dut.word_rst_n) begin
    if (!rstb || word_release_edge != -1) release_faults++;
    word_release_edge = edges_since_release;
    word_release_enabled = enabled_edges;
    word_release_timed = $time == ckdiv_rise_time && edge_enabled;
  end

  always @(posedge dut.word_clear_n) begin
    if (!rstb || clear_release_edge != -1) release_faults++;
    clear_release_edge = edges_since_release;
    clear_release_enabled = enabled_edges;
    clear_release_timed = $time == ckdiv_rise_time && edge_enabled;
  end

  // a reset that falls again while rstb is high
  always @(negedge dut.div_rst_n or negedge dut.word_rst_n or negedge dut.word_clear_n)
    if (rstb) release_faults++;

  task automatic check_release_order();
    int errors;
    errors = release_faults;
    if (div_release_edge != DIV_RELEASE_EDGE) errors++;
    if (word_release_enabled != WORD_RELEASE_ENABLED_EDGE || !word_release_timed) errors++;
    if (clear_release_enabled != WORD_RELEASE_ENABLED_EDGE || !clear_release_timed) errors++;
    if (word_release_edge <= div_release_edge || clear_release_edge != word_release_edge) errors++;
    if (errors != 0)
      $display("reset_tb: release at ckdiv edges %0d, %0d and %0d (div_rst_n, word_rst_n, word_clear_n), %0d faults",
               div_release_edge, word_release_edge, clear_release_edge, errors);
    release_order_errors += errors;
  endtask

  // ckword after a release, -1 until its first rise
  int     ckword_start_edge;
  int     ckword_rises;
  int     ckword_misplaced;
  longint ckword_rise_time;

  task automatic clear_ckword_record();
    ckword_start_edge = -1;
    ckword_rises = 0;
    ckword_misplaced = 0;
  endtask

  // ckword moves only on rising ckdiv edges, two ckdiv periods from rise to rise
  always @(posedge ckword) begin
    if (!rstb || $time != ckdiv_rise_time) ckword_misplaced++;
    if (ckword_rises == 0) ckword_start_edge = edges_since_release;
    else if ($time - ckword_rise_time != 4 * HALF_PERIOD) ckword_misplaced++;
    ckword_rise_time = $time;
    ckword_rises++;
  end

  always @(negedge ckword)
    if (rstb && $time != ckdiv_rise_time) ckword_misplaced++;

  task automatic check_ckword_start();
    int errors;
    errors = ckword_misplaced;
    if (ckword_start_edge < 1 || ckword_start_edge > CKWORD_START_EDGES) errors++;
    if (ckword_rises < CKWORD_PERIODS) errors++;
    if (errors != 0)
      $display("reset_tb: ckword first rose on ckdiv edge %0d, %0d rises, %0d misplaced edges",
               ckword_start_edge, ckword_rises, ckword_misplaced);
    ckword_start_errors += errors;
  endtask

  // the codes stay at reset until the word logic has left it
  task automatic check_held(logic [14:0] judged);
    repeat (HELD_EDGES) begin
      @(posedge ckdiv);
      #(HALF_PERIOD / 2);
      check_values(judged & ~CKWORD);
    end
  endtask

  initial begin
    clear_release_record();
    clear_ckword_record();
    rstb = 1'b0;

    // at power-up, before the first ckdiv edge
    #1;
    check_values(EVERY_OUTPUT);
    repeat (8) @(posedge ckdiv);
    unknown = unknown_bits(outputs);

    // release between clock edges with ckdiv running
    #(HALF_PERIOD / 2);
    check_values(EVERY_OUTPUT);
    check_resets_asserted();
    rstb = 1'b1;

    // an odd count of edges, so ckword is high when rstb falls again
    fork
      begin
        repeat (33) @(posedge ckdiv);
        #(HALF_PERIOD / 2);
      end
      begin
        #1;
        check_values(EVERY_OUTPUT);
        check_held(EVERY_OUTPUT);
      end
    join
    unknown = unknown | unknown_bits(outputs);
    check_release_order();
    check_ckword_start();

    // again with ckdiv stopped at the release, as when the divider starts late
    rstb = 1'b0;
    clear_release_record();
    clear_ckword_record();
    #1;
    check_values(EVERY_OUTPUT);
    check_resets_asserted();
    @(negedge ckdiv);
    running = 1'b0;
    #(4 * HALF_PERIOD);
    check_values(EVERY_OUTPUT);
    check_resets_asserted();
    rstb = 1'b1;
    #(4 * HALF_PERIOD);
    unknown = unknown | unknown_bits(outputs);
    check_values(EVERY_OUTPUT);
    running = 1'b1;
    fork
      begin
        repeat (32) @(posedge ckdiv);
        #(HALF_PERIOD / 2);
      end
      check_held(EVERY_OUTPUT);
    join
    unknown = unknown | unknown_bits(outputs);
    check_release_order();
    check_ckword_start();

    $display("unknown_outputs = %0d", $countones(unknown));
    $display("wrong_reset_values = %0d", $countones(wrong));
    $display("ckword_start_errors = %0d", ckword_start_errors);
    $display("release_order_errors = %0d", release_order_errors);
    $display("reset test finished");
    $finish;
  end

endmodule

module sequencer
  import kalvex_pkg::*;
(
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   start,
  input  logic [WAIT_WIDTH-1:0]  bias_wait,
  input  logic [WAIT_WIDTH-1:0]  cal_wait,
  input  logic [WAIT_WIDTH-1:0]  cal_timeout,
  input  logic [WAIT_WIDTH-1:0]  adapt_timeout,
  input  logic                   cal_done,
  input  logic                   cal_range,
  input  logic                   adapt_settled,
  output logic                   cal,
  output logic                   cal_run,
  output logic                   adapt_init,
  output logic                   adapt_run,
  output logic                   ready,
  output status_t                status
);

  typedef enum logic [2:0] {
    IDLE,
    BIAS_WAIT,
    CAL_SETTLE,
    CAL_SEARCH,
    CAL_RELEASE,
    ADAPT,
    READY,
    FAULT
  } state_t;

  state_t                 state;
  logic [WAIT_WIDTH-1:0]  timer;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state  <= IDLE;
      status <= STATUS_IDLE;
      timer  <= '0;
    end else if (start) begin
      state  <= BIAS_WAIT;
      status <= STATUS_BIAS_WAIT;
      timer  <= '0;
    end else begin
      if (timer != '1) timer <= timer + 1'b1;

      case (state)
        BIAS_WAIT:
          if (timer >= bias_wait) begin
            state  <= CAL_SETTLE;
            status <= STATUS_CAL_SETTLE;
            timer  <= '0;
          end

        CAL_SETTLE:
          if (timer >= cal_wait) begin
            state  <= CAL_SEARCH;
            status <= STATUS_CAL_SEARCH;
            timer  <= '0;
          end

        CAL_SEARCH:
          if (cal_done && cal_range) begin
            state  <= FAULT;
            status <= STATUS_CAL_RANGE;
          end else if (cal_done) begin
            state  <= CAL_RELEASE;
            status <= STATUS_CAL_RELEASE;
            timer  <= '0;
          end else if (timer >= cal_timeout) begin
            state  <= FAULT;
            status <= STATUS_CAL_TIMEOUT;
          end

        CAL_RELEASE:
          if (timer >= cal_wait) begin
            state  <= ADAPT;
            status <= STATUS_ADAPT;
            timer  <= '0;
          end

        ADAPT:
          if (adapt_settled) begin
            state  <= READY;
            status <= STATUS_READY;
          end else if (timer >= adapt_timeout) begin
            state  <= FAULT;
            status <= STATUS_ADAPT_TIMEOUT;
          end

        default: ;
      endcase
    end
  end

  assign cal        = state == CAL_SETTLE || state == CAL_SEARCH;
  assign cal_run    = state == CAL_SEARCH;
  assign adapt_init = state == BIAS_WAIT || state == CAL_SETTLE || state == CAL_SEARCH || state == CAL_RELEASE;
  assign adapt_run  = state == ADAPT;
  assign ready      = state == READY;

endmodule

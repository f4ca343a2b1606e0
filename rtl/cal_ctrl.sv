module cal_ctrl (
  input  logic       clk,
  input  logic       en,
  input  logic       comp,
  output logic [4:0] trim,
  output logic       isolate,
  output logic       swap,
  output logic       strobe,
  output logic       done
);

  // clocks from an applied trial code to its strobe cycle; from reset, code 15 is held for
  // WAIT_START and code 16 for WAIT_MID ahead of the first strobe
  localparam logic [5:0] WAIT_START = 6'd60;
  localparam logic [5:0] WAIT_MID   = 6'd32;
  localparam logic [5:0] WAIT_SWAP  = 6'd33;
  localparam logic [5:0] WAIT_STEP8 = 6'd28;
  localparam logic [5:0] WAIT_STEP4 = 6'd23;
  localparam logic [5:0] WAIT_STEP2 = 6'd18;
  localparam logic [5:0] WAIT_STEP1 = 6'd13;
  localparam logic [5:0] WAIT_DONE  = 6'd40;

  localparam logic [4:0] CODE_MID   = 5'b10000;
  localparam logic [4:0] CODE_BELOW = 5'b01111;

  typedef enum logic [1:0] {
    START,
    SEARCH,
    SETTLE,
    FINISHED
  } state_t;

  state_t     state;
  logic [1:0] sync;
  logic       run;
  logic [4:0] trial_bit;
  logic [5:0] count;
  logic [4:0] code_first;
  logic [4:0] decided;
  logic [4:0] code_average;

  // reset release synchroniser
  always_ff @(posedge clk or negedge en) begin
    if (!en) sync <= 2'b00;
    else     sync <= {sync[0], 1'b1};
  end

  assign run = sync[1];

  // swap reverses the comparator inputs and with them the sense of comp
  assign decided = (comp ^ swap) ? (trim & ~trial_bit) : trim;

  // average rounded half up
  assign code_average = 5'(({1'b0, code_first} + {1'b0, decided} + 6'd1) >> 1);

  function automatic logic [5:0] wait_for(input logic [4:0] bit_mask);
    case (bit_mask)
      5'b01000: wait_for = WAIT_STEP8;
      5'b00100: wait_for = WAIT_STEP4;
      5'b00010: wait_for = WAIT_STEP2;
      default:  wait_for = WAIT_STEP1;
    endcase
  endfunction

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      state      <= START;
      trim       <= CODE_BELOW;
      trial_bit  <= CODE_MID;
      count      <= WAIT_START - 6'd1;
      code_first <= 5'd0;
      swap       <= 1'b0;
      strobe     <= 1'b0;
      done       <= 1'b0;
    end else begin
      case (state)
        // codes 15 and 16 sit half an LSB either side of zero trim, so the offsets held at the
        // end of each wait average to the untrimmed offset; 16 is also the first trial
        START: begin
          if (count == 6'd0) begin
            trim  <= CODE_MID;
            count <= WAIT_MID - 6'd1;
            state <= SEARCH;
          end else begin
            count <= count - 6'd1;
          end
        end

        SEARCH: begin
          if (!strobe) begin
            if (count == 6'd0) strobe <= 1'b1;
            else               count  <= count - 6'd1;
          end else begin
            strobe <= 1'b0;
            if (trial_bit != 5'b00001) begin
              trim      <= decided | (trial_bit >> 1);
              trial_bit <= trial_bit >> 1;
              count     <= wait_for(trial_bit >> 1) - 6'd1;
            end else if (!swap) begin
              code_first <= decided;
              swap       <= 1'b1;
              trim       <= CODE_MID;
              trial_bit  <= CODE_MID;
              count      <= WAIT_SWAP - 6'd1;
            end else begin
              swap  <= 1'b0;
              trim  <= code_average;
              count <= WAIT_DONE - 6'd1;
              state <= SETTLE;
            end
          end
        end

        SETTLE: begin
          if (count == 6'd0) begin
            done  <= 1'b1;
            state <= FINISHED;
          end else begin
            count <= count - 6'd1;
          end
        end

        default: ;
      endcase
    end
  end

  assign isolate = ~done;

endmodule

// Built-in self-test of the LOURAM macro: March C- and four background patterns.
module lou_bist (
  input  logic       clk,
  input  logic       rst,            // synchronous, active high
  input  logic       start,
  output logic       done,
  output logic       fail,
  output logic       CEN,
  output logic       WEN,
  output logic [5:0] A,
  output logic [3:0] D,
  input  logic [3:0] Q
);

  // ELEMENTS
  // One row a march element: the address order, then up to two operations on each
  // word with the value written or expected. March C- is elements 0 to 5.
  localparam int ELEMENTS = 14;
  localparam logic [3:0] LAST_ELEMENT = 4'(ELEMENTS - 1);

  typedef enum logic [1:0] {NONE, READ, WRITE} operation_t;
  typedef enum logic [1:0] {ZERO, ONE, CHECKER, INVERSE} background_t;

  typedef struct packed {
    logic        down;
    operation_t  first;
    background_t first_value;
    operation_t  second;
    background_t second_value;
  } element_t;

  function automatic element_t element_of(input logic [3:0] index);
    case (index)
      4'd0:    return '{1'b0, WRITE, ZERO,    NONE,  ZERO};
      4'd1:    return '{1'b0, READ,  ZERO,    WRITE, ONE};
      4'd2:    return '{1'b0, READ,  ONE,     WRITE, ZERO};
      4'd3:    return '{1'b1, READ,  ZERO,    WRITE, ONE};
      4'd4:    return '{1'b1, READ,  ONE,     WRITE, ZERO};
      4'd5:    return '{1'b0, READ,  ZERO,    NONE,  ZERO};
      4'd6:    return '{1'b0, WRITE, ZERO,    NONE,  ZERO};
      4'd7:    return '{1'b0, READ,  ZERO,    NONE,  ZERO};
      4'd8:    return '{1'b0, WRITE, ONE,     NONE,  ZERO};
      4'd9:    return '{1'b0, READ,  ONE,     NONE,  ZERO};
      4'd10:   return '{1'b0, WRITE, CHECKER, NONE,  ZERO};
      4'd11:   return '{1'b0, READ,  CHECKER, NONE,  ZERO};
      4'd12:   return '{1'b0, WRITE, INVERSE, NONE,  ZERO};
      default: return '{1'b0, READ,  INVERSE, NONE,  ZERO};
    endcase
  endfunction

  // The physical checkerboard is word 0000 or 1111 by the parity of row plus column,
  // that is of A[2] and A[0].
  function automatic logic [3:0] word_of(input background_t value, input logic [5:0] address);
    logic parity;
    parity = address[2] ^ address[0];
    case (value)
      ZERO:    return 4'b0000;
      ONE:     return 4'b1111;
      CHECKER: return {4{parity}};
      default: return {4{~parity}};
    endcase
  endfunction

  // SEQUENCER
  typedef enum logic [1:0] {IDLE, RUN, DRAIN, FINISHED} state_t;

  state_t      state;
  logic [3:0]  element;
  logic [5:0]  address;
  logic        second;               // second operation of the element on this word
  logic        drained;
  element_t    current;
  element_t    following;
  operation_t  operation;
  background_t value;
  logic        last_operation;
  logic        last_word;

  assign current = element_of(element);
  assign following = element_of(element + 4'd1);
  assign operation = operation_t'(second ? current.second : current.first);
  assign value = background_t'(second ? current.second_value : current.first_value);
  assign last_operation = second || current.second == NONE;
  assign last_word = current.down ? (address == 6'd0) : (address == 6'd63);

  always_ff @(posedge clk) begin
    if (rst) begin
      state <= IDLE;
      element <= '0;
      address <= '0;
      second <= 1'b0;
    end else begin
      case (state)
        IDLE, FINISHED: begin
          if (start) begin
            state <= RUN;
            element <= '0;
            address <= '0;
            second <= 1'b0;
          end
        end

        RUN: begin
          if (!last_operation) begin
            second <= 1'b1;
          end else begin
            second <= 1'b0;
            if (!last_word) begin
              address <= current.down ? address - 6'd1 : address + 6'd1;
            end else if (element == LAST_ELEMENT) begin
              state <= DRAIN;
            end else begin
              element <= element + 4'd1;
              address <= following.down ? 6'd63 : 6'd0;
            end
          end
        end

        default: begin
          if (drained)
            state <= FINISHED;
        end
      endcase
    end
  end

  assign done = (state == FINISHED);

  // MACRO INPUTS
  // Registered, so the macro sees them a whole cycle before its rising edge.
  always_ff @(posedge clk) begin
    if (rst) begin
      CEN <= 1'b1;
      WEN <= 1'b1;
      A <= '0;
      D <= '0;
    end else if (state == RUN) begin
      CEN <= 1'b0;
      WEN <= (operation != WRITE);
      A <= address;
      D <= word_of(value, address);
    end else begin
      CEN <= 1'b1;
      WEN <= 1'b1;
    end
  end

  // READ CHECK
  // The macro takes a read at the edge after its inputs are registered, and Q is
  // sampled one edge later, so the expected word runs two stages behind.
  logic       expect_issued, expect_taken;
  logic [3:0] word_issued, word_taken;

  assign drained = !expect_issued && !expect_taken;

  always_ff @(posedge clk) begin
    if (rst) begin
      expect_issued <= 1'b0;
      expect_taken <= 1'b0;
      word_issued <= '0;
      word_taken <= '0;
      fail <= 1'b0;
    end else begin
      expect_issued <= (state == RUN) && operation == READ;
      word_issued <= word_of(value, address);
      expect_taken <= expect_issued;
      word_taken <= word_issued;

      if (state != RUN && state != DRAIN && start)
        fail <= 1'b0;
      else if (expect_taken && Q !== word_taken)
        fail <= 1'b1;
    end
  end

endmodule

// ---------------------------------------------------------------------------
// nwr_regs.sv   serial registers and photon counter
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module nwr_regs (
  input  wire       rst_n,
  input  wire       sclk,
  input  wire       csn,
  input  wire       mosi,
  output wire       miso,
  input  wire       count,
  output wire [5:0] bias,
  output wire [6:0] quench,
  output wire [1:0] miller,
  output wire [2:0] holdoff
);

  // ---------------------------------------------------------------------------
  // Frame and register map
  // ---------------------------------------------------------------------------

  localparam FRAME_BITS   = 24;
  localparam COMMAND_BITS = 8;

  localparam [6:0] ADDR_BIAS    = 7'h00;
  localparam [6:0] ADDR_QUENCH  = 7'h01;
  localparam [6:0] ADDR_MILLER  = 7'h02;
  localparam [6:0] ADDR_HOLDOFF = 7'h03;
  localparam [6:0] ADDR_COUNT   = 7'h04;

  localparam [5:0] BIAS_RESET    = 6'd20;
  localparam [6:0] QUENCH_RESET  = 7'd32;
  localparam [1:0] MILLER_RESET  = 2'd1;
  localparam [2:0] HOLDOFF_RESET = 3'd2;

  function automatic [15:0] gray_to_binary(input [15:0] gray);
    integer i;
    begin
      gray_to_binary[15] = gray[15];
      for (i = 14; i >= 0; i = i - 1)
        gray_to_binary[i] = gray_to_binary[i + 1] ^ gray[i];
    end
  endfunction

  function automatic [15:0] binary_to_gray(input [15:0] binary);
    binary_to_gray = binary ^ (binary >> 1);
  endfunction

  // ---------------------------------------------------------------------------
  // Photon counter (count domain)
  // ---------------------------------------------------------------------------

  // Only the Gray register lives here, so that any sampling instant sees at
  // most one bit in flight. The first count after rst_n is released changes
  // bit 0 alone, so a release close to a count edge can only lose that count.
  reg [15:0] photon_gray;

  always @(posedge count or negedge rst_n)
    if (!rst_n)
      photon_gray <= 16'd0;
    else
      photon_gray <= binary_to_gray(gray_to_binary(photon_gray) + 16'd1);

  // ---------------------------------------------------------------------------
  // Serial shift-in and frame tracking (sclk domain)
  // ---------------------------------------------------------------------------

  reg [FRAME_BITS-1:0] shift_in;
  reg [4:0]            bit_count;
  reg                  frame_open;
  reg                  frame_seen;

  // frame_open flips at csn's falling edge and frame_seen copies it at the
  // first rising edge of sclk, which restarts the bit count. Edges while csn
  // is high can only add to a count that the next falling edge discards.
  wire frame_start = (frame_seen != frame_open);

  always @(negedge csn or negedge rst_n)
    if (!rst_n)
      frame_open <= 1'b0;
    else
      frame_open <= ~frame_open;

  always @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      shift_in   <= {FRAME_BITS{1'b0}};
      bit_count  <= 5'd0;
      frame_seen <= 1'b0;
    end else begin
      shift_in <= {shift_in[FRAME_BITS-2:0], mosi};
      if (frame_start) begin
        frame_seen <= frame_open;
        bit_count  <= 5'd1;
      end else if (bit_count <= FRAME_BITS) begin
        bit_count <= bit_count + 5'd1;
      end
    end

  // ---------------------------------------------------------------------------
  // Count snapshot (sclk domain)
  // ---------------------------------------------------------------------------

  // Both stages sample on every serial edge. A read loads the second stage at
  // the eighth edge, so the snapshot is the counter at the sixth command bit.
  reg [15:0] count_sync1;
  reg [15:0] count_sync2;

  always @(posedge sclk or negedge rst_n)
    if (!rst_n) begin
      count_sync1 <= 16'd0;
      count_sync2 <= 16'd0;
    end else begin
      count_sync1 <= photon_gray;
      count_sync2 <= count_sync1;
    end

  // ---------------------------------------------------------------------------
  // Code registers (csn domain)
  // ---------------------------------------------------------------------------

  reg [5:0] bias_code;
  reg [6:0] quench_code;
  reg [1:0] miller_code;
  reg [2:0] holdoff_code;

  wire        write_command = ~shift_in[FRAME_BITS-1];
  wire [6:0]  write_address = shift_in[FRAME_BITS-2:FRAME_BITS-COMMAND_BITS];
  wire [15:0] write_data    = shift_in[15:0];
  wire        write_frame   = !frame_start && bit_count == FRAME_BITS && write_command;

  always @(posedge csn or negedge rst_n)
    if (!rst_n) begin
      bias_code    <= BIAS_RESET;
      quench_code  <= QUENCH_RESET;
      miller_code  <= MILLER_RESET;
      holdoff_code <= HOLDOFF_RESET;
    end else if (write_frame) begin
      case (write_address)
        ADDR_BIAS:    bias_code    <= write_data[5:0];
        ADDR_QUENCH:  quench_code  <= write_data[6:0];
        ADDR_MILLER:  miller_code  <= write_data[1:0];
        ADDR_HOLDOFF: holdoff_code <= write_data[2:0];
        default: ;
      endcase
    end

  assign bias    = bias_code;
  assign quench  = quench_code;
  assign miller  = miller_code;
  assign holdoff = holdoff_code;

  // ---------------------------------------------------------------------------
  // Read-back (sclk domain, miso on the falling edge)
  // ---------------------------------------------------------------------------

  // the command is complete with the eighth bit, still on mosi
  wire [7:0] command      = {shift_in[COMMAND_BITS-2:0], mosi};
  wire       read_command = command[7];
  wire       command_end  = !frame_start && bit_count == COMMAND_BITS - 1;

  reg [15:0] read_word;

  always @(*)
    case (command[6:0])
      ADDR_BIAS:    read_word = {10'd0, bias_code};
      ADDR_QUENCH:  read_word = {9'd0, quench_code};
      ADDR_MILLER:  read_word = {14'd0, miller_code};
      ADDR_HOLDOFF: read_word = {13'd0, holdoff_code};
      ADDR_COUNT:   read_word = gray_to_binary(count_sync2);   // shifted out in binary
      default:      read_word = 16'd0;
    endcase

  reg [15:0] read_shift;
  reg        miso_bit;

  always @(posedge sclk or negedge rst_n)
    if (!rst_n)
      read_shift <= 16'd0;
    else if (frame_start)
      read_shift <= 16'd0;
    else if (command_end)
      read_shift <= read_command ? read_word : 16'd0;
    else
      read_shift <= {read_shift[14:0], 1'b0};

  always @(negedge sclk or negedge rst_n)
    if (!rst_n)
      miso_bit <= 1'b0;
    else
      miso_bit <= read_shift[15];

  assign miso = miso_bit;

endmodule

// Register block

`timescale 1ps/1ps

module slotune_regs (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        bus_valid,
  input  logic        bus_write,
  input  logic [2:0]  bus_addr,
  input  logic [31:0] bus_wdata,
  output logic [31:0] bus_rdata,
  output logic        bus_error,

  output logic        enable,
  output logic [1:0]  ratio,
  output logic        start,
  output logic        relock,
  output logic        refused,
  output logic [3:0]  acquire_gear,
  output logic [3:0]  track_gear,
  output logic [3:0]  pump_offset,
  output logic [3:0]  pump_slope,
  output logic [5:0]  fine_step,
  output logic [17:0] recall,

  input  logic        lock,
  input  logic        fail,
  input  logic        busy,
  input  logic [3:0]  state,
  input  logic        store,
  input  logic [1:0]  store_ratio,
  input  logic [18:0] store_code
);

  // GAIN reset values
  // The pump map is chosen from the model bench's tables at tt, ss and ff, the fine codes per band step from
  // those at tt as the band step of band 48 up from fine 60 and down from fine 3, and the tracking gear
  // from the loop model's peaking.
  localparam logic [3:0] ACQUIRE_GEAR_RESET = 4'd2;
  localparam logic [3:0] TRACK_GEAR_RESET   = 4'd10;
  localparam logic [3:0] PUMP_OFFSET_RESET  = 4'd5;
  localparam logic [3:0] PUMP_SLOPE_RESET   = 4'd1;
  localparam logic [5:0] FINE_STEP_RESET    = 6'd19;

  // GAIN limits
  localparam logic [3:0] GEAR_MAX      = 4'd10;
  localparam logic [5:0] FINE_STEP_MIN = 6'd4;
  localparam logic [5:0] FINE_STEP_MAX = 6'd56;

  localparam logic [2:0] ADDR_CTRL   = 3'd0;
  localparam logic [2:0] ADDR_STATUS = 3'd1;
  localparam logic [2:0] ADDR_GAIN   = 3'd6;

  logic [18:0] codes [4];
  logic        error_seen;
  logic        is_code;
  logic [1:0]  code_index;
  logic        known;
  logic        gain_ok;
  logic [3:0]  pump_lowest;
  logic        code_ok;
  logic        write_ok;
  logic        read;
  logic        error_now;
  logic        ctrl_write;
  logic        command;
  logic [1:0]  wanted;
  logic        wanted_valid;
  logic        refuse_now;
  logic [31:0] read_value;

  // Decode the access
  assign is_code    = bus_addr >= 3'd2 && bus_addr <= 3'd5;
  assign code_index = bus_addr[1:0] - 2'd2;
  assign known      = bus_addr != 3'd7;
  assign gain_ok    = bus_wdata[3:0] <= GEAR_MAX && bus_wdata[7:4] <= GEAR_MAX &&
                      bus_wdata[21:16] >= FINE_STEP_MIN && bus_wdata[21:16] <= FINE_STEP_MAX;
  assign read       = bus_valid && !bus_write && known;
  assign write_ok   = bus_valid && bus_write && known && bus_addr != ADDR_STATUS &&
                      (bus_addr != ADDR_GAIN || gain_ok) && (!is_code || code_ok);
  assign error_now  = bus_valid && (!known || (bus_write && bus_addr == ADDR_STATUS) ||
                                    (bus_write && bus_addr == ADDR_GAIN && !gain_ok) ||
                                    (bus_write && is_code && !code_ok));

  // Check a CODEn write against the pump map's lowest code
  // Band 0 gives the map's lowest code at the present GAIN, because the slope is never negative. A write
  // with valid clear only withdraws the codes from relock, so its pump field is not checked.
  slotune_pump_map lowest_map (
    .band(8'd0),
    .offset(pump_offset),
    .slope(pump_slope),
    .pump(pump_lowest)
  );

  assign code_ok = bus_wdata[31:19] == 13'd0 && (!bus_wdata[18] || bus_wdata[17:14] >= pump_lowest);

  // Refuse a relock to codes that are not valid
  // A store to the same CODEn in this cycle counts as valid, because the sequencer reads the codes
  // on the next cycle.
  assign ctrl_write   = write_ok && bus_addr == ADDR_CTRL;
  assign command      = ctrl_write && (bus_wdata[3] || bus_wdata[4]);
  assign wanted       = bus_wdata[2:1];
  assign wanted_valid = codes[wanted][18] || (store && store_ratio == wanted);
  assign refuse_now   = ctrl_write && bus_wdata[0] && bus_wdata[4] && !bus_wdata[3] && !wanted_valid;

  assign recall = codes[ratio][17:0];

  // Select the read data
  always_comb begin
    read_value = 32'd0;
    case (bus_addr)
      ADDR_CTRL:   read_value = {29'd0, ratio, enable};
      ADDR_STATUS: read_value = {23'd0, error_seen, state, 1'b0, busy, fail, lock};
      ADDR_GAIN:   read_value = {10'd0, fine_step, pump_slope, pump_offset, track_gear, acquire_gear};
      default:     read_value = is_code ? {13'd0, codes[code_index]} : 32'd0;
    endcase
  end

  // Control and gain registers
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable       <= 1'b0;
      ratio        <= 2'd0;
      start        <= 1'b0;
      relock       <= 1'b0;
      refused      <= 1'b0;
      acquire_gear <= ACQUIRE_GEAR_RESET;
      track_gear   <= TRACK_GEAR_RESET;
      pump_offset  <= PUMP_OFFSET_RESET;
      pump_slope   <= PUMP_SLOPE_RESET;
      fine_step    <= FINE_STEP_RESET;
    end else begin
      start   <= 1'b0;
      relock  <= 1'b0;
      refused <= refuse_now;
      if (ctrl_write && !refuse_now) begin
        enable <= bus_wdata[0];
        ratio  <= bus_wdata[2:1];
        start  <= bus_wdata[3];
        relock <= bus_wdata[4] && !bus_wdata[3];
      end
      if (write_ok && bus_addr == ADDR_GAIN) begin
        acquire_gear <= bus_wdata[3:0];
        track_gear   <= bus_wdata[7:4];
        pump_offset  <= bus_wdata[11:8];
        pump_slope   <= bus_wdata[15:12];
        fine_step    <= bus_wdata[21:16];
      end
    end
  end

  // Stored codes
  // The controller's store at lock takes precedence over a bus write to the same CODEn in the same
  // cycle. A write to another CODEn lands.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 4; i++)
        codes[i] <= 19'd0;
    end else begin
      for (int i = 0; i < 4; i++) begin
        if (store && store_ratio == 2'(i))
          codes[i] <= store_code;
        else if (write_ok && is_code && code_index == 2'(i))
          codes[i] <= bus_wdata[18:0];
      end
    end
  end

  // Read data and error
  // A start or relock clears the sticky error, so an error before the command never fails its
  // calibration.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bus_rdata  <= 32'd0;
      bus_error  <= 1'b0;
      error_seen <= 1'b0;
    end else begin
      bus_rdata <= read ? read_value : 32'd0;
      bus_error <= error_now;
      if (error_now)
        error_seen <= 1'b1;
      else if ((read && bus_addr == ADDR_STATUS) || command)
        error_seen <= 1'b0;
    end
  end

endmodule

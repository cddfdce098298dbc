// Bus master around the C driver

`timescale 1ps/1ps

module slotune_master (
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic [2:0]  scenario,
  input  logic [1:0]  ratio,
  input  logic [17:0] preset,
  input  logic [31:0] bus_rdata,
  input  logic        bus_error,
  output logic        bus_valid,
  output logic        bus_write,
  output logic [2:0]  bus_addr,
  output logic [31:0] bus_wdata,
  output logic [2:0]  error,
  output logic        done,
  output logic        marker
);

  import slotune_driver_pkg::*;

  logic started;

  initial slotune_dpi_reset();

  // Step the driver on every reference edge
  always @(posedge ref_clk or negedge rst_n) begin
    int valid;
    int write;
    int addr;
    int wdata;
    if (!rst_n) begin
      slotune_dpi_reset();
      started   <= 1'b0;
      bus_valid <= 1'b0;
      bus_write <= 1'b0;
      bus_addr  <= 3'd0;
      bus_wdata <= 32'd0;
      error     <= 3'd0;
      done      <= 1'b0;
      marker    <= 1'b0;
    end else begin
      if (!started)
        void'(slotune_dpi_scenario(int'(scenario), int'(ratio), int'(preset)));
      slotune_dpi_clock(int'(bus_rdata), int'(bus_error), valid, write, addr, wdata);
      started   <= 1'b1;
      bus_valid <= valid != 0;
      bus_write <= write != 0;
      bus_addr  <= addr[2:0];
      bus_wdata <= wdata;
      error     <= 3'(slotune_dpi_error());
      done      <= slotune_dpi_done() != 0;
      marker    <= slotune_dpi_marker() != 0;
    end
  end

endmodule

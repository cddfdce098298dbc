// Slotune driver imports

`timescale 1ps/1ps

package slotune_driver_pkg;

  import "DPI-C" function void slotune_dpi_reset();
  import "DPI-C" function int slotune_dpi_scenario(input int scenario, input int ratio, input int code);
  import "DPI-C" function void slotune_dpi_clock(input int rdata, input int bus_error,
                                                 output int valid, output int write,
                                                 output int addr, output int wdata);
  import "DPI-C" function int slotune_dpi_cold_start(input int n);
  import "DPI-C" function int slotune_dpi_relock(input int n);
  import "DPI-C" function int slotune_dpi_preset_relock(input int n, input int code);
  import "DPI-C" function int slotune_dpi_read(input int addr);
  import "DPI-C" function int slotune_dpi_read_raw(input int addr);
  import "DPI-C" function int slotune_dpi_write(input int addr, input int value);
  import "DPI-C" function int slotune_dpi_write_raw(input int addr, input int value);
  import "DPI-C" function int slotune_dpi_wait(input int cycles);
  import "DPI-C" function void slotune_dpi_clear();
  import "DPI-C" function void slotune_dpi_set_timeout(input int cycles);
  import "DPI-C" function int slotune_dpi_error();
  import "DPI-C" function int slotune_dpi_done();
  import "DPI-C" function int slotune_dpi_marker();
  import "DPI-C" function int slotune_dpi_last_read();
  import "DPI-C" function int slotune_dpi_last_address();
  import "DPI-C" function int slotune_dpi_status();
  import "DPI-C" function int slotune_dpi_code();

  // Error codes
  localparam int SLOTUNE_OK = 0;
  localparam int SLOTUNE_ERR_CALIBRATION = 1;
  localparam int SLOTUNE_ERR_TIMEOUT = 2;
  localparam int SLOTUNE_ERR_BUS = 3;
  localparam int SLOTUNE_ERR_REGISTER = 4;
  localparam int SLOTUNE_ERR_RATIO = 5;
  localparam int SLOTUNE_ERR_CODES = 6;
  localparam int SLOTUNE_ERR_QUEUE = 7;

endpackage

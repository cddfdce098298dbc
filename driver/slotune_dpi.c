/* Slotune driver calls for SystemVerilog */

#include "slotune_driver.h"

/* One driver serves the one controller of a model, so the DPI layer keeps a single instance. */
static slotune_driver driver;
static int started;

void slotune_dpi_reset(void)
{
    slotune_init(&driver);
    started = 0;
}

int slotune_dpi_scenario(int scenario, int ratio, int code)
{
    started = 1;
    return slotune_scenario(&driver, scenario, ratio, (uint32_t)code);
}

void slotune_dpi_clock(int rdata, int bus_error, int *valid, int *write, int *addr, int *wdata)
{
    slotune_bus_in in;
    slotune_bus_out out;

    in.rdata = (uint32_t)rdata;
    in.bus_error = bus_error != 0;
    slotune_clock(&driver, &in, &out);
    *valid = out.valid;
    *write = out.write;
    *addr = (int)out.addr;
    *wdata = (int)out.wdata;
}

int slotune_dpi_cold_start(int n)
{
    started = 1;
    return slotune_cold_start(&driver, n);
}

int slotune_dpi_relock(int n)
{
    started = 1;
    return slotune_relock(&driver, n);
}

int slotune_dpi_preset_relock(int n, int code)
{
    started = 1;
    return slotune_preset_relock(&driver, n, (uint32_t)code);
}

int slotune_dpi_read(int addr)
{
    started = 1;
    return slotune_read(&driver, (unsigned)addr);
}

int slotune_dpi_read_raw(int addr)
{
    started = 1;
    return slotune_read_raw(&driver, (unsigned)addr);
}

int slotune_dpi_write(int addr, int value)
{
    started = 1;
    return slotune_write(&driver, (unsigned)addr, (uint32_t)value);
}

int slotune_dpi_write_raw(int addr, int value)
{
    started = 1;
    return slotune_write_raw(&driver, (unsigned)addr, (uint32_t)value);
}

int slotune_dpi_wait(int cycles)
{
    return slotune_wait(&driver, cycles);
}

void slotune_dpi_clear(void)
{
    slotune_clear(&driver);
}

void slotune_dpi_set_timeout(int cycles)
{
    driver.timeout = cycles;
}

int slotune_dpi_error(void)
{
    return driver.error;
}

int slotune_dpi_done(void)
{
    return started && slotune_idle(&driver);
}

int slotune_dpi_marker(void)
{
    return driver.marker;
}

int slotune_dpi_last_read(void)
{
    return (int)driver.last_rdata;
}

int slotune_dpi_last_address(void)
{
    return (int)driver.last_addr;
}

int slotune_dpi_status(void)
{
    return (int)driver.status;
}

int slotune_dpi_code(void)
{
    return (int)driver.code;
}

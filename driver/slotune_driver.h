/* Slotune bus-master driver */

#ifndef SLOTUNE_DRIVER_H
#define SLOTUNE_DRIVER_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Register map */
enum slotune_register {
    SLOTUNE_CTRL = 0,
    SLOTUNE_STATUS = 1,
    SLOTUNE_CODE0 = 2,
    SLOTUNE_GAIN = 6,
    SLOTUNE_REGISTERS = 7
};

#define SLOTUNE_CTRL_ENABLE      (1u << 0)
#define SLOTUNE_CTRL_RATIO_SHIFT 1
#define SLOTUNE_CTRL_START       (1u << 3)
#define SLOTUNE_CTRL_RELOCK      (1u << 4)

#define SLOTUNE_STATUS_LOCK      (1u << 0)
#define SLOTUNE_STATUS_FAIL      (1u << 1)
#define SLOTUNE_STATUS_BUSY      (1u << 2)
#define SLOTUNE_STATUS_BUS_ERROR (1u << 8)
#define SLOTUNE_STATUS_STATE_SHIFT 4
#define SLOTUNE_STATUS_STATE_MASK  0xfu

/* Sequencer states at the settling and tracking gears */
#define SLOTUNE_STATE_SETTLE 9u
#define SLOTUNE_STATE_TRACK  10u

#define SLOTUNE_CODE_VALID       (1u << 18)

/* Error codes */
enum slotune_error {
    SLOTUNE_OK = 0,
    SLOTUNE_ERR_CALIBRATION = 1,
    SLOTUNE_ERR_TIMEOUT = 2,
    SLOTUNE_ERR_BUS = 3,
    SLOTUNE_ERR_REGISTER = 4,
    SLOTUNE_ERR_RATIO = 5,
    SLOTUNE_ERR_CODES = 6,
    SLOTUNE_ERR_QUEUE = 7
};

/* Scenarios of the d_cosim model */
enum slotune_scenario {
    SLOTUNE_SCENARIO_IDLE = 0,
    SLOTUNE_SCENARIO_COLD_START = 1,
    SLOTUNE_SCENARIO_RELOCK = 2,
    SLOTUNE_SCENARIO_BUS_CHECK = 3,
    SLOTUNE_SCENARIO_PRESET_RELOCK = 4
};

#define SLOTUNE_QUEUE_LENGTH   32
#define SLOTUNE_TIMEOUT_CYCLES 4096
#define SLOTUNE_START_DELAY    4
#define SLOTUNE_RELOCK_HOLD    32
#define SLOTUNE_ACCESS_CYCLES  2

/* Bus as seen at one rising ref_clk edge */
typedef struct {
    uint32_t rdata;
    int bus_error;
} slotune_bus_in;

typedef struct {
    int valid;
    int write;
    unsigned addr;
    uint32_t wdata;
} slotune_bus_out;

struct slotune_operation {
    int kind;
    unsigned addr;
    uint32_t value;
    int marks;
};

typedef struct {
    struct slotune_operation queue[SLOTUNE_QUEUE_LENGTH];
    int head;
    int count;
    int step;
    long waited;
    int polls;
    int armed;
    int unlocked_seen;
    int access;
    int access_write;
    unsigned access_addr;
    int error;
    int marker;
    int marker_follows_gear;
    uint32_t status;
    uint32_t code;
    uint32_t last_rdata;
    unsigned last_addr;
    long reads;
    long timeout;
    long cycles;
} slotune_driver;

void slotune_init(slotune_driver *driver);
void slotune_clear(slotune_driver *driver);

int slotune_cold_start(slotune_driver *driver, int n);
int slotune_relock(slotune_driver *driver, int n);
int slotune_read(slotune_driver *driver, unsigned addr);
int slotune_read_raw(slotune_driver *driver, unsigned addr);
int slotune_write(slotune_driver *driver, unsigned addr, uint32_t value);
int slotune_write_raw(slotune_driver *driver, unsigned addr, uint32_t value);
int slotune_wait(slotune_driver *driver, long cycles);
int slotune_mark(slotune_driver *driver, int level);
int slotune_preset_relock(slotune_driver *driver, int n, uint32_t code);
int slotune_scenario(slotune_driver *driver, int scenario, int ratio, uint32_t code);

void slotune_clock(slotune_driver *driver, const slotune_bus_in *in, slotune_bus_out *out);

int slotune_idle(const slotune_driver *driver);
int slotune_ratio_code(int n);

#ifdef __cplusplus
}
#endif

#endif

#ifndef RX_TRAIN_H
#define RX_TRAIN_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

enum rx_error {
  RX_OK                    = 0,
  RX_ERR_BAD_ARGUMENT      = -1,
  RX_ERR_BUS_ERROR         = -2,
  RX_ERR_TIMEOUT           = -3,
  RX_ERR_NO_DEVICE         = -4,
  RX_ERR_BUSY              = -5,
  RX_ERR_UNKNOWN_STATUS    = -10,
  RX_ERR_CAL_RANGE         = -11,
  RX_ERR_CAL_NOT_QUIET     = -12,
  RX_ERR_CAL_TIMEOUT       = -13,
  RX_ERR_LOCK_TIMEOUT      = -14,
  RX_ERR_ADAPT_RANGE       = -15,
  RX_ERR_ADAPT_TIMEOUT     = -16,
  RX_ERR_VERIFY_ERRORS     = -17,
  RX_ERR_VERIFY_TIMEOUT    = -18,
  RX_ERR_ABORTED           = -19
};

enum rx_slicer { RX_E0 = 0, RX_E1 = 1, RX_O0 = 2, RX_O1 = 3, RX_SLICERS = 4 };

/* each returns 0, or nonzero for a bus error */
typedef int (*rx_read32_fn)(void *user, uint32_t address, uint32_t *value);
typedef int (*rx_write32_fn)(void *user, uint32_t address, uint32_t value);

struct rx_device {
  rx_read32_fn read32;
  rx_write32_fn write32;
  void *user;
};

struct rx_status {
  int busy;
  int done;
  int fail;
  int code;
  int state;
  int shift;
  int locked;
};

int rx_open(struct rx_device *device, rx_read32_fn read32, rx_write32_fn write32, void *user);
int rx_restart(const struct rx_device *device);
int rx_wait(const struct rx_device *device, unsigned long max_polls, struct rx_status *status);
int rx_train(const struct rx_device *device, unsigned long max_polls, struct rx_status *status);
int rx_read_status(const struct rx_device *device, struct rx_status *status);
int rx_read_trims(const struct rx_device *device, int trims[RX_SLICERS]);
int rx_read_codes(const struct rx_device *device, int codes[RX_SLICERS]);
int rx_read_levels(const struct rx_device *device, int levels[4]);
int rx_read_h1(const struct rx_device *device, int h1[2]);
int rx_check_prbs(const struct rx_device *device, unsigned long polls);
const char *rx_error_name(int code);

#ifdef __cplusplus
}
#endif

#endif

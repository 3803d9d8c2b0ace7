#include <stddef.h>

#include "rx_train.h"
#include "rx_train_regs.h"

struct failure {
  unsigned code;
  int error;
  const char *name;
};

static const struct failure failures[] = {
  {RX_CODE_CAL_RANGE, RX_ERR_CAL_RANGE, "CAL_RANGE"},
  {RX_CODE_CAL_NOT_QUIET, RX_ERR_CAL_NOT_QUIET, "CAL_NOT_QUIET"},
  {RX_CODE_CAL_TIMEOUT, RX_ERR_CAL_TIMEOUT, "CAL_TIMEOUT"},
  {RX_CODE_LOCK_TIMEOUT, RX_ERR_LOCK_TIMEOUT, "LOCK_TIMEOUT"},
  {RX_CODE_ADAPT_RANGE, RX_ERR_ADAPT_RANGE, "ADAPT_RANGE"},
  {RX_CODE_ADAPT_TIMEOUT, RX_ERR_ADAPT_TIMEOUT, "ADAPT_TIMEOUT"},
  {RX_CODE_VERIFY_ERRORS, RX_ERR_VERIFY_ERRORS, "VERIFY_ERRORS"},
  {RX_CODE_VERIFY_TIMEOUT, RX_ERR_VERIFY_TIMEOUT, "VERIFY_TIMEOUT"},
  {RX_CODE_ABORTED, RX_ERR_ABORTED, "ABORTED"},
};

#define FAILURE_COUNT (sizeof(failures) / sizeof(failures[0]))

static int read_register(const struct rx_device *device, uint32_t address, uint32_t *value)
{
  return device->read32(device->user, address, value) != 0 ? RX_ERR_BUS_ERROR : RX_OK;
}

static int write_register(const struct rx_device *device, uint32_t address, uint32_t value)
{
  return device->write32(device->user, address, value) != 0 ? RX_ERR_BUS_ERROR : RX_OK;
}

static int usable(const struct rx_device *device)
{
  return device != NULL && device->read32 != NULL && device->write32 != NULL;
}

static uint32_t field(uint32_t word, unsigned shift, unsigned width)
{
  return (word >> shift) & ((1u << width) - 1u);
}

static int signed_field(uint32_t word, unsigned shift, unsigned width)
{
  uint32_t sign = 1u << (width - 1u);
  return (int)(field(word, shift, width) ^ sign) - (int)sign;
}

static void unpack_status(uint32_t word, struct rx_status *status)
{
  status->busy = (word & RX_STATUS_BUSY) != 0;
  status->done = (word & RX_STATUS_DONE) != 0;
  status->fail = (word & RX_STATUS_FAIL) != 0;
  status->code = (int)((word >> RX_STATUS_CODE_SHIFT) & RX_STATUS_CODE_MASK);
  status->state = (int)((word >> RX_STATUS_STATE_SHIFT) & RX_STATUS_STATE_MASK);
  status->shift = (int)((word >> RX_STATUS_SHIFT_SHIFT) & RX_STATUS_SHIFT_MASK);
  status->locked = (word & RX_STATUS_LOCKED) != 0;
}

static int failure_error(int code)
{
  size_t i;
  for (i = 0; i < FAILURE_COUNT; i++)
    if ((int)failures[i].code == code) return failures[i].error;
  return RX_ERR_UNKNOWN_STATUS;
}

static int read_slicers(const struct rx_device *device, uint32_t address, int values[RX_SLICERS])
{
  uint32_t word;
  int result;
  int slicer;
  if (!usable(device) || values == NULL) return RX_ERR_BAD_ARGUMENT;
  result = read_register(device, address, &word);
  if (result != RX_OK) return result;
  for (slicer = 0; slicer < RX_SLICERS; slicer++)
    values[slicer] = signed_field(word, RX_SLICER_SHIFT(slicer), RX_SLICER_WIDTH);
  return RX_OK;
}

int rx_open(struct rx_device *device, rx_read32_fn read32, rx_write32_fn write32, void *user)
{
  uint32_t control;
  uint32_t status;
  int result;
  if (device == NULL || read32 == NULL || write32 == NULL) return RX_ERR_BAD_ARGUMENT;
  device->read32 = read32;
  device->write32 = write32;
  device->user = user;

  /* every bit that rx_logic does not drive reads 0, and start always reads 0 */
  result = read_register(device, RX_REG_STATUS, &status);
  if (result == RX_OK) result = read_register(device, RX_REG_CTRL, &control);
  if (result == RX_OK && ((control & ~RX_CTRL_READ_MASK) != 0 || (status & ~RX_STATUS_READ_MASK) != 0))
    result = RX_ERR_NO_DEVICE;
  if (result != RX_OK) device->read32 = NULL;
  return result;
}

int rx_restart(const struct rx_device *device)
{
  if (!usable(device)) return RX_ERR_BAD_ARGUMENT;
  return write_register(device, RX_REG_CTRL, RX_CTRL_AUTO_TRAIN | RX_CTRL_START);
}

int rx_read_status(const struct rx_device *device, struct rx_status *status)
{
  uint32_t word;
  int result;
  if (!usable(device) || status == NULL) return RX_ERR_BAD_ARGUMENT;
  result = read_register(device, RX_REG_STATUS, &word);
  if (result == RX_OK) unpack_status(word, status);
  return result;
}

int rx_wait(const struct rx_device *device, unsigned long max_polls, struct rx_status *status)
{
  struct rx_status now;
  unsigned long poll;
  int result;
  if (!usable(device) || max_polls == 0) return RX_ERR_BAD_ARGUMENT;

  for (poll = 0; poll < max_polls; poll++) {
    result = rx_read_status(device, &now);
    if (result != RX_OK) return result;
    if (status != NULL) *status = now;
    if (now.fail) return failure_error(now.code);
    if (now.done) return RX_OK;
  }
  return RX_ERR_TIMEOUT;
}

int rx_train(const struct rx_device *device, unsigned long max_polls, struct rx_status *status)
{
  int result;
  if (!usable(device) || max_polls == 0) return RX_ERR_BAD_ARGUMENT;
  result = rx_restart(device);
  if (result != RX_OK) return result;
  return rx_wait(device, max_polls, status);
}

int rx_read_trims(const struct rx_device *device, int trims[RX_SLICERS])
{
  return read_slicers(device, RX_REG_TRIM, trims);
}

int rx_read_codes(const struct rx_device *device, int codes[RX_SLICERS])
{
  return read_slicers(device, RX_REG_CODES, codes);
}

int rx_read_levels(const struct rx_device *device, int levels[4])
{
  uint32_t even;
  uint32_t odd;
  int result;
  if (!usable(device) || levels == NULL) return RX_ERR_BAD_ARGUMENT;
  result = read_register(device, RX_REG_LEVEL_EVEN, &even);
  if (result == RX_OK) result = read_register(device, RX_REG_LEVEL_ODD, &odd);
  if (result != RX_OK) return result;
  levels[0] = signed_field(even, RX_LEVEL_A_SHIFT, RX_LEVEL_WIDTH);
  levels[1] = signed_field(even, RX_LEVEL_B_SHIFT, RX_LEVEL_WIDTH);
  levels[2] = signed_field(odd, RX_LEVEL_A_SHIFT, RX_LEVEL_WIDTH);
  levels[3] = signed_field(odd, RX_LEVEL_B_SHIFT, RX_LEVEL_WIDTH);
  return RX_OK;
}

int rx_read_h1(const struct rx_device *device, int h1[2])
{
  uint32_t word;
  int result;
  if (!usable(device) || h1 == NULL) return RX_ERR_BAD_ARGUMENT;
  result = read_register(device, RX_REG_H1, &word);
  if (result != RX_OK) return result;
  h1[0] = signed_field(word, RX_H1_EVEN_SHIFT, RX_H1_WIDTH);
  h1[1] = signed_field(word, RX_H1_ODD_SHIFT, RX_H1_WIDTH);
  return RX_OK;
}

int rx_check_prbs(const struct rx_device *device, unsigned long polls)
{
  struct rx_status status;
  uint32_t errors = 0;
  unsigned long poll;
  int result;
  if (!usable(device) || polls == 0) return RX_ERR_BAD_ARGUMENT;

  /* the sequencer owns the checker while training runs */
  result = rx_read_status(device, &status);
  if (result != RX_OK) return result;
  if (status.busy) return RX_ERR_BUSY;

  /* lock, then count */
  result = write_register(device, RX_REG_CHECK_CTRL, RX_CHECK_ENABLE | RX_CHECK_CLEAR);
  if (result != RX_OK) return result;
  status.locked = 0;
  for (poll = 0; poll < polls && !status.locked && result == RX_OK; poll++)
    result = rx_read_status(device, &status);
  if (result == RX_OK && !status.locked) result = RX_ERR_TIMEOUT;
  for (poll = 0; poll < polls && result == RX_OK; poll++)
    result = read_register(device, RX_REG_CHECK_ERRORS, &errors);

  /* disable the checker on every path, but report the first error */
  if (write_register(device, RX_REG_CHECK_CTRL, 0) != RX_OK && result == RX_OK) result = RX_ERR_BUS_ERROR;
  if (result != RX_OK) return result;
  return (int)(errors & RX_CHECK_ERRORS_MASK);
}

const char *rx_error_name(int code)
{
  size_t i;
  switch (code) {
  case RX_OK: return "OK";
  case RX_ERR_BAD_ARGUMENT: return "BAD_ARGUMENT";
  case RX_ERR_BUS_ERROR: return "BUS_ERROR";
  case RX_ERR_TIMEOUT: return "TIMEOUT";
  case RX_ERR_NO_DEVICE: return "NO_DEVICE";
  case RX_ERR_BUSY: return "BUSY";
  case RX_ERR_UNKNOWN_STATUS: return "UNKNOWN_STATUS";
  default: break;
  }
  for (i = 0; i < FAILURE_COUNT; i++)
    if (failures[i].error == code) return failures[i].name;
  return "UNDEFINED";
}

#define _POSIX_C_SOURCE 200809L

#include <pthread.h>
#include <stdint.h>
#include <string.h>

#include "rx_train.h"

/*
 * Verilator 5.046 with --timing rejects a timing control inside a DPI-exported task, so the
 * library can't call an APB task that waits for the clock. It runs in a thread of its own
 * instead and posts one bus access at a time. The testbench takes each access with
 * rx_dpi_next, performs it on the bus in simulated time and answers with rx_dpi_reply. The
 * library thread waits for every answer, so the two never run at once and the run stays
 * deterministic.
 */

enum request { REQUEST_NONE, REQUEST_READ, REQUEST_WRITE };

static struct {
  pthread_mutex_t lock;
  pthread_cond_t changed;
  pthread_t thread;
  int running;
  int finished;
  int request;
  uint32_t address;
  uint32_t data;
  int answered;
  int bus_error;
  unsigned long max_polls;
  int result;
  struct rx_status status;
  int trims[RX_SLICERS];
  int codes[RX_SLICERS];
  int levels[4];
  int h1[2];
} job = {.lock = PTHREAD_MUTEX_INITIALIZER, .changed = PTHREAD_COND_INITIALIZER};

static int to_int(uint32_t value)
{
  return value > 0x7FFFFFFFu ? (int)(value - 0x80000000u) - 0x7FFFFFFF - 1 : (int)value;
}

static int access_bus(int request, uint32_t address, uint32_t *data)
{
  int bus_error;
  pthread_mutex_lock(&job.lock);
  job.request = request;
  job.address = address;
  job.data = *data;
  job.answered = 0;
  pthread_cond_broadcast(&job.changed);
  while (!job.answered) pthread_cond_wait(&job.changed, &job.lock);
  *data = job.data;
  bus_error = job.bus_error;
  pthread_mutex_unlock(&job.lock);
  return bus_error;
}

static int bus_read(void *user, uint32_t address, uint32_t *value)
{
  (void)user;
  *value = 0;
  return access_bus(REQUEST_READ, address, value);
}

static int bus_write(void *user, uint32_t address, uint32_t value)
{
  (void)user;
  return access_bus(REQUEST_WRITE, address, &value);
}

static void *run_training(void *unused)
{
  struct rx_device device;
  int result;
  int read;
  (void)unused;

  result = rx_open(&device, bus_read, bus_write, NULL);
  if (result == RX_OK) {
    result = rx_train(&device, job.max_polls, &job.status);

    /* the trims and codes stay readable after a failed training */
    read = rx_read_trims(&device, job.trims);
    if (read == RX_OK) read = rx_read_codes(&device, job.codes);
    if (read == RX_OK) read = rx_read_levels(&device, job.levels);
    if (read == RX_OK) read = rx_read_h1(&device, job.h1);
    if (read != RX_OK) result = read;
  }

  pthread_mutex_lock(&job.lock);
  job.result = result;
  job.finished = 1;
  pthread_cond_broadcast(&job.changed);
  pthread_mutex_unlock(&job.lock);
  return NULL;
}

int rx_dpi_train(int max_polls)
{
  if (job.running) return RX_ERR_BUSY;
  if (max_polls <= 0) return RX_ERR_BAD_ARGUMENT;
  memset(&job.status, 0, sizeof job.status);
  memset(job.trims, 0, sizeof job.trims);
  memset(job.codes, 0, sizeof job.codes);
  memset(job.levels, 0, sizeof job.levels);
  memset(job.h1, 0, sizeof job.h1);
  job.request = REQUEST_NONE;
  job.finished = 0;
  job.result = RX_OK;
  job.max_polls = (unsigned long)max_polls;
  if (pthread_create(&job.thread, NULL, run_training, NULL) != 0) return RX_ERR_BUSY;
  job.running = 1;
  return RX_OK;
}

int rx_dpi_next(int *write, int *address, int *data)
{
  int posted;
  if (!job.running) return 0;
  pthread_mutex_lock(&job.lock);
  while (job.request == REQUEST_NONE && !job.finished) pthread_cond_wait(&job.changed, &job.lock);
  posted = job.request != REQUEST_NONE;
  if (posted) {
    *write = job.request == REQUEST_WRITE;
    *address = to_int(job.address);
    *data = to_int(job.data);
    job.request = REQUEST_NONE;
  }
  pthread_mutex_unlock(&job.lock);
  if (!posted) {
    pthread_join(job.thread, NULL);
    job.running = 0;
  }
  return posted;
}

void rx_dpi_reply(int data, int bus_error)
{
  pthread_mutex_lock(&job.lock);
  job.data = (uint32_t)data;
  job.bus_error = bus_error != 0;
  job.answered = 1;
  pthread_cond_broadcast(&job.changed);
  pthread_mutex_unlock(&job.lock);
}

int rx_dpi_results(int *status, int *trims, int *codes, int *levels, int *h1)
{
  int i;
  status[0] = job.status.busy;
  status[1] = job.status.done;
  status[2] = job.status.fail;
  status[3] = job.status.code;
  status[4] = job.status.state;
  status[5] = job.status.locked;
  status[6] = job.status.shift;
  for (i = 0; i < RX_SLICERS; i++) {
    trims[i] = job.trims[i];
    codes[i] = job.codes[i];
  }
  for (i = 0; i < 4; i++) levels[i] = job.levels[i];
  h1[0] = job.h1[0];
  h1[1] = job.h1[1];
  return job.result;
}

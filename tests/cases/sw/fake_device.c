#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "rx_train.h"

/* addresses and bits written out from the register map, apart from the library's own header */
#define CTRL         0x00u
#define STATUS       0x04u
#define TRIM         0x08u
#define CODES        0x0Cu
#define LEVEL_EVEN   0x18u
#define LEVEL_ODD    0x1Cu
#define H1           0x20u
#define CHECK_CTRL   0x24u
#define CHECK_ERRORS 0x28u

#define STATUS_BUSY_TRACK 0x00000901u
#define STATUS_LOCKED     0x00010000u

struct fake {
  uint32_t registers[32];
  unsigned long busy_polls;
  uint32_t end_status;
  int started;
  unsigned long polls;
  unsigned long lock_after;
  int checking;
  unsigned long check_polls;
  unsigned long error_reads;
  long fail_at;
  long accesses;
  int starts;
  uint32_t last_ctrl;
  uint32_t last_check_ctrl;
};

static int bus_error(struct fake *fake)
{
  return fake->accesses++ == fake->fail_at;
}

static int fake_read(void *user, uint32_t address, uint32_t *value)
{
  struct fake *fake = user;
  if (bus_error(fake) || address % 4 != 0 || address / 4 >= 32) return 1;
  *value = fake->registers[address / 4];
  if (address == STATUS) {
    if (fake->started) {
      fake->polls++;
      if (fake->polls <= fake->busy_polls) *value = STATUS_BUSY_TRACK;
      else *value = fake->end_status;
    }
    if (fake->checking) {
      fake->check_polls++;
      if (fake->check_polls > fake->lock_after) *value |= STATUS_LOCKED;
    }
  }
  if (address == CHECK_ERRORS) fake->error_reads++;
  return 0;
}

static int fake_write(void *user, uint32_t address, uint32_t value)
{
  struct fake *fake = user;
  if (bus_error(fake) || address % 4 != 0 || address / 4 >= 32) return 1;
  if (address == CTRL) {
    fake->last_ctrl = value;
    if (value & 0x2u) {
      fake->starts++;
      fake->started = 1;
      fake->polls = 0;
    }
  }
  if (address == CHECK_CTRL) {
    fake->last_check_ctrl = value;
    fake->checking = (value & 0x1u) != 0;
    if (fake->checking) fake->check_polls = 0;
  }
  return 0;
}

/* trims -5 12 -64 63, codes -17 9 -1 30, levels 460 -12 -300 5, h1 140 -146 */
static void set_up(struct fake *fake, long fail_at)
{
  memset(fake, 0, sizeof *fake);
  fake->registers[CTRL / 4] = 0x1u;
  fake->registers[STATUS / 4] = 0x101u;
  fake->registers[TRIM / 4] = 0x3F400C7Bu;
  fake->registers[CODES / 4] = 0x1E7F096Fu;
  fake->registers[LEVEL_EVEN / 4] = 0xFFF401CCu;
  fake->registers[LEVEL_ODD / 4] = 0x0005FED4u;
  fake->registers[H1 / 4] = 0xFF6E008Cu;
  fake->fail_at = fail_at;
}

static unsigned long number(const char *text)
{
  return strtoul(text, NULL, 0);
}

static void print_result(const char *label, int result)
{
  printf("%s %d %s\n", label, result, rx_error_name(result));
}

/* train BUSY_POLLS END_STATUS MAX_POLLS FAIL_AT */
static int train(char **argv)
{
  struct fake fake;
  struct rx_device device;
  struct rx_status status;
  int values[4];
  int h1[2];
  int result;

  set_up(&fake, atol(argv[4]));
  fake.busy_polls = number(argv[1]);
  fake.end_status = (uint32_t)number(argv[2]);
  memset(&status, 0, sizeof status);

  result = rx_open(&device, fake_read, fake_write, &fake);
  print_result("open", result);
  if (result != RX_OK) return 0;
  print_result("train", rx_train(&device, number(argv[3]), &status));
  printf("polls %lu\n", fake.polls);
  printf("starts %d\n", fake.starts);
  printf("ctrl %u\n", (unsigned)fake.last_ctrl);
  printf("status %d %d %d %d %d %d\n", status.busy, status.done, status.fail, status.code, status.state,
         status.shift);

  result = rx_read_trims(&device, values);
  print_result("read_trims", result);
  if (result == RX_OK) printf("trims %d %d %d %d\n", values[0], values[1], values[2], values[3]);
  result = rx_read_codes(&device, values);
  print_result("read_codes", result);
  if (result == RX_OK) printf("codes %d %d %d %d\n", values[0], values[1], values[2], values[3]);
  result = rx_read_levels(&device, values);
  print_result("read_levels", result);
  if (result == RX_OK) printf("levels %d %d %d %d\n", values[0], values[1], values[2], values[3]);
  result = rx_read_h1(&device, h1);
  print_result("read_h1", result);
  if (result == RX_OK) printf("h1 %d %d\n", h1[0], h1[1]);
  return 0;
}

/* check STATUS LOCK_AFTER ERRORS POLLS FAIL_AT */
static int check(char **argv)
{
  struct fake fake;
  struct rx_device device;

  set_up(&fake, atol(argv[5]));
  fake.registers[STATUS / 4] = (uint32_t)number(argv[1]);
  fake.lock_after = number(argv[2]);
  fake.registers[CHECK_ERRORS / 4] = (uint32_t)number(argv[3]);

  print_result("open", rx_open(&device, fake_read, fake_write, &fake));
  print_result("check", rx_check_prbs(&device, number(argv[4])));
  printf("check_polls %lu\n", fake.check_polls);
  printf("error_reads %lu\n", fake.error_reads);
  printf("check_ctrl %u\n", (unsigned)fake.last_check_ctrl);
  return 0;
}

/* open STATUS CTRL */
static int open_device(char **argv)
{
  struct fake fake;
  struct rx_device device;
  struct rx_status status;

  set_up(&fake, -1);
  fake.registers[STATUS / 4] = (uint32_t)number(argv[1]);
  fake.registers[CTRL / 4] = (uint32_t)number(argv[2]);
  print_result("open", rx_open(&device, fake_read, fake_write, &fake));
  print_result("status_after_open", rx_read_status(&device, &status));
  printf("accesses %ld\n", fake.accesses);
  return 0;
}

static int null_arguments(void)
{
  struct fake fake;
  struct rx_device device;
  struct rx_status status;
  int values[4];
  int h1[2];

  set_up(&fake, -1);
  print_result("open_device", rx_open(NULL, fake_read, fake_write, &fake));
  print_result("open_read", rx_open(&device, NULL, fake_write, &fake));
  print_result("open_write", rx_open(&device, fake_read, NULL, &fake));
  printf("accesses_before_open %ld\n", fake.accesses);
  print_result("open", rx_open(&device, fake_read, fake_write, &fake));
  fake.accesses = 0;
  print_result("restart", rx_restart(NULL));
  print_result("train", rx_train(NULL, 10, &status));
  print_result("train_zero_polls", rx_train(&device, 0, &status));
  print_result("wait", rx_wait(NULL, 10, &status));
  print_result("wait_zero_polls", rx_wait(&device, 0, &status));
  print_result("status", rx_read_status(&device, NULL));
  print_result("trims", rx_read_trims(&device, NULL));
  print_result("codes", rx_read_codes(NULL, values));
  print_result("levels", rx_read_levels(&device, NULL));
  print_result("h1", rx_read_h1(NULL, h1));
  print_result("check", rx_check_prbs(NULL, 10));
  print_result("check_zero_polls", rx_check_prbs(&device, 0));
  printf("accesses %ld\n", fake.accesses);
  return 0;
}

static int names(void)
{
  int code;
  for (code = -30; code <= 5; code++) printf("name %d %s\n", code, rx_error_name(code));
  return 0;
}

int main(int argc, char **argv)
{
  if (argc == 6 && strcmp(argv[1], "train") == 0) return train(argv + 1);
  if (argc == 7 && strcmp(argv[1], "check") == 0) return check(argv + 1);
  if (argc == 4 && strcmp(argv[1], "open") == 0) return open_device(argv + 1);
  if (argc == 2 && strcmp(argv[1], "null") == 0) return null_arguments();
  if (argc == 2 && strcmp(argv[1], "names") == 0) return names();
  fprintf(stderr, "usage: fake_device train|check|open|null|names ...\n");
  return 2;
}

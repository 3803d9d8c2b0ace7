#include <stdio.h>
#include <stdlib.h>

/* the imports of rx_tb.sv, as Verilator declares them */
int rx_dpi_train(int max_polls);
int rx_dpi_next(int *write, int *address, int *data);
void rx_dpi_reply(int data, int bus_error);
int rx_dpi_results(int *status, int *trims, int *codes, int *levels, int *h1);
const char *rx_error_name(int code);

static int to_int(unsigned value)
{
  return value > 0x7FFFFFFFu ? (int)(value - 0x80000000u) - 0x7FFFFFFF - 1 : (int)value;
}

/* plays the testbench: STATUS busy for BUSY_POLLS reads, then END_STATUS */
int main(int argc, char **argv)
{
  unsigned long busy_polls;
  unsigned long polls = 0;
  unsigned end_status;
  int write;
  int address;
  int data;
  int reads = 0;
  int writes = 0;
  int started_twice;
  int status[7];
  int trims[4];
  int codes[4];
  int levels[4];
  int h1[2];
  int result;

  if (argc != 4) {
    fprintf(stderr, "usage: dpi_driver BUSY_POLLS END_STATUS MAX_POLLS\n");
    return 2;
  }
  busy_polls = strtoul(argv[1], NULL, 0);
  end_status = (unsigned)strtoul(argv[2], NULL, 0);

  result = rx_dpi_train(atoi(argv[3]));
  printf("start %d\n", result);
  started_twice = rx_dpi_train(atoi(argv[3]));
  while (rx_dpi_next(&write, &address, &data)) {
    unsigned value = 0;
    if (write) {
      writes++;
    } else {
      reads++;
      if (address == 0x04) value = writes == 0 ? 0x101u : ++polls <= busy_polls ? 0x901u : end_status;
      if (address == 0x00) value = 0x1u;
      if (address == 0x08) value = 0x3F400C7Bu;
      if (address == 0x0C) value = 0x1E7F096Fu;
      if (address == 0x18) value = 0xFFF401CCu;
      if (address == 0x1C) value = 0x0005FED4u;
      if (address == 0x20) value = 0xFF6E008Cu;
    }
    rx_dpi_reply(to_int(value), 0);
  }
  result = rx_dpi_results(status, trims, codes, levels, h1);
  printf("second_start %s\n", rx_error_name(started_twice));
  printf("result %d %s\n", result, rx_error_name(result));
  printf("accesses %d %d\n", reads, writes);
  printf("polls %lu\n", polls);
  printf("status %d %d %d %d %d %d %d\n", status[0], status[1], status[2], status[3], status[4], status[5],
         status[6]);
  printf("trims %d %d %d %d\n", trims[0], trims[1], trims[2], trims[3]);
  printf("codes %d %d %d %d\n", codes[0], codes[1], codes[2], codes[3]);
  printf("levels %d %d %d %d\n", levels[0], levels[1], levels[2], levels[3]);
  printf("h1 %d %d\n", h1[0], h1[1]);
  printf("next_after_end %d\n", rx_dpi_next(&write, &address, &data));
  return 0;
}

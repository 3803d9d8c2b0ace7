#ifndef RX_TRAIN_REGS_H
#define RX_TRAIN_REGS_H

/* addresses */
#define RX_REG_CTRL          0x00u
#define RX_REG_STATUS        0x04u
#define RX_REG_TRIM          0x08u
#define RX_REG_CODES         0x0Cu
#define RX_REG_LEVEL_EVEN    0x18u
#define RX_REG_LEVEL_ODD     0x1Cu
#define RX_REG_H1            0x20u
#define RX_REG_CHECK_CTRL    0x24u
#define RX_REG_CHECK_ERRORS  0x28u

/* CTRL */
#define RX_CTRL_AUTO_TRAIN   (1u << 0)
#define RX_CTRL_START        (1u << 1)
#define RX_CTRL_MANUAL       (1u << 2)
#define RX_CTRL_READ_MASK    (RX_CTRL_AUTO_TRAIN | RX_CTRL_MANUAL)

/* STATUS */
#define RX_STATUS_BUSY       (1u << 0)
#define RX_STATUS_DONE       (1u << 1)
#define RX_STATUS_FAIL       (1u << 2)
#define RX_STATUS_CODE_SHIFT 4
#define RX_STATUS_CODE_MASK  0xFu
#define RX_STATUS_STATE_SHIFT 8
#define RX_STATUS_STATE_MASK 0xFu
#define RX_STATUS_SHIFT_SHIFT 12
#define RX_STATUS_SHIFT_MASK 0x3u
#define RX_STATUS_LOCKED     (1u << 16)
#define RX_STATUS_READ_MASK  (RX_STATUS_BUSY | RX_STATUS_DONE | RX_STATUS_FAIL \
                              | (RX_STATUS_CODE_MASK << RX_STATUS_CODE_SHIFT) \
                              | (RX_STATUS_STATE_MASK << RX_STATUS_STATE_SHIFT) \
                              | (RX_STATUS_SHIFT_MASK << RX_STATUS_SHIFT_SHIFT) | RX_STATUS_LOCKED)

/* status codes, as rx_pkg numbers them */
#define RX_CODE_NONE           0u
#define RX_CODE_CAL_RANGE      1u
#define RX_CODE_CAL_NOT_QUIET  2u
#define RX_CODE_CAL_TIMEOUT    3u
#define RX_CODE_LOCK_TIMEOUT   4u
#define RX_CODE_ADAPT_RANGE    5u
#define RX_CODE_ADAPT_TIMEOUT  6u
#define RX_CODE_VERIFY_ERRORS  7u
#define RX_CODE_VERIFY_TIMEOUT 8u
#define RX_CODE_ABORTED        9u

/* TRIM and CODES: one 7-bit two's complement code a byte, e0, e1, o0, o1 from bit 0 up */
#define RX_SLICER_SHIFT(slicer) (8u * (unsigned)(slicer))
#define RX_SLICER_WIDTH      7u

/* LEVEL_EVEN and LEVEL_ODD: signed sums of pass A and pass B in 1/32 fine code, shift on */
#define RX_LEVEL_A_SHIFT     0u
#define RX_LEVEL_B_SHIFT     16u
#define RX_LEVEL_WIDTH       16u

/* H1: signed, 1/16 fine code */
#define RX_H1_EVEN_SHIFT     0u
#define RX_H1_ODD_SHIFT      16u
#define RX_H1_WIDTH          16u

/* CHECK_CTRL and CHECK_ERRORS */
#define RX_CHECK_ENABLE      (1u << 0)
#define RX_CHECK_CLEAR       (1u << 1)
#define RX_CHECK_ERRORS_MASK 0xFFFFFFu

#endif

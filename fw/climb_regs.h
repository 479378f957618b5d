/* ----------------------------------------------------------------------------
 * climb_regs.h  climb_ctrl register addresses and fields
 * ---------------------------------------------------------------------------- */
#ifndef CLIMB_REGS_H
#define CLIMB_REGS_H

/* As the register map gives them (Control logic climb_ctrl, ports and
 * registers, sections 3 and 4): eight-bit registers, four-bit addresses. */

/* addresses */
#define CLIMB_CTRL                 0x0u
#define CLIMB_NDIV                 0x1u
#define CLIMB_STATUS               0x2u
#define CLIMB_BAND                 0x3u
#define CLIMB_TRIM                 0x4u
#define CLIMB_K_LO                 0x5u
#define CLIMB_K_HI                 0x6u
#define CLIMB_CL_LO                0x7u
#define CLIMB_CL_HI                0x8u
#define CLIMB_CH_LO                0x9u
#define CLIMB_CH_HI                0xau
#define CLIMB_LOLCNT               0xbu
#define CLIMB_ADDR_MASK            0xfu

/* CTRL */
#define CLIMB_CTRL_ENABLE          0x01u   /* RW  */
#define CLIMB_CTRL_TRACK           0x02u   /* RW  */
#define CLIMB_CTRL_GAIN            0x04u   /* WSC */
#define CLIMB_CTRL_RECAL           0x08u   /* WSC */
#define CLIMB_CTRL_RW              (CLIMB_CTRL_ENABLE | CLIMB_CTRL_TRACK)

/* NDIV */
#define CLIMB_NDIV_MASK            0x3fu
#define CLIMB_NDIV_MIN             16u
#define CLIMB_NDIV_MAX             32u
#define CLIMB_NDIV_RESET           32u

/* STATUS */
#define CLIMB_STATUS_STATE         0x07u   /* RO  */
#define CLIMB_STATUS_LOCKED        0x08u   /* RO  */
#define CLIMB_STATUS_CAL_ERR       0x10u   /* W1C */
#define CLIMB_STATUS_OUT_OF_RANGE  0x20u   /* W1C */
#define CLIMB_STATUS_LOST          0x40u   /* W1C */
#define CLIMB_STATUS_FLAGS         0x70u

/* STATUS state codes */
#define CLIMB_STATE_OFF            0u
#define CLIMB_STATE_BIAS           1u
#define CLIMB_STATE_VCO_ON         2u
#define CLIMB_STATE_SEARCH         3u
#define CLIMB_STATE_GAIN           4u
#define CLIMB_STATE_ACQUIRE        5u
#define CLIMB_STATE_LOCKED         6u
#define CLIMB_STATE_LOST           7u

/* BAND, TRIM */
#define CLIMB_BAND_MASK            0x1fu   /* 0 fastest, 31 slowest */
#define CLIMB_BAND_RESET           16u
#define CLIMB_TRIM_MASK            0x1fu
#define CLIMB_TRIM_RESET           15u

/* K, C_L, C_H */
#define CLIMB_K_HI_MASK            0x03u
#define CLIMB_K_RESET              290u
#define CLIMB_COUNT_HI_MASK        0x0fu

#endif

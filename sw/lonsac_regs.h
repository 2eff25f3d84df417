/* Lonsac register map (APB3, byte addresses) */
#ifndef LONSAC_REGS_H
#define LONSAC_REGS_H

#define LONSAC_CTRL         0x00u
#define LONSAC_NF           0x04u
#define LONSAC_BAND         0x08u
#define LONSAC_ICP          0x0Cu
#define LONSAC_STATUS       0x10u
#define LONSAC_TRIM_TARGET  0x14u

/* CTRL */
#define CTRL_ENABLE         (1u << 0)
#define CTRL_FRAC_EN        (1u << 1)
#define CTRL_BAND_MANUAL    (1u << 2)
#define CTRL_ICP_MANUAL     (1u << 3)
#define CTRL_START          (1u << 4)   /* recalibrates an enabled PLL; a rewrite of the same word does not */

/* NF */
#define NF_INT_SHIFT        20
#define NF_INT_MASK         0x1Fu
#define NF_FRAC_MASK        0xFFFFFu

/* STATUS */
#define STATUS_LOCKED       (1u << 0)
#define STATUS_LOST         (1u << 1)
#define STATUS_CAL_DONE     (1u << 2)
#define STATUS_ERROR_SHIFT  4
#define STATUS_ERROR_MASK   0x7u
#define STATUS_STATE_SHIFT  8
#define STATUS_STATE_MASK   0xFu
#define STATUS_SLIPPED      (1u << 12)
#define STATUS_NEAR_RAIL    (1u << 13)

/* sticky STATUS bits, cleared by writing 1 */
#define STATUS_STICKY       (STATUS_LOST | STATUS_SLIPPED | STATUS_NEAR_RAIL)

/* STATUS error codes */
#define ERROR_NO_BAND       1u
#define ERROR_TRIM_END      2u
#define ERROR_NO_LOCK       3u
#define ERROR_NO_VCO_COUNT  4u
#define ERROR_VTUNE_RAIL    5u

#endif

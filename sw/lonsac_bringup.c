/* Lonsac bring-up: enable, set the word, wait for lock, report */
#include "lonsac_bringup.h"
#include "lonsac_regs.h"

int lonsac_bringup(unsigned n_int, uint32_t frac, unsigned trim_target, unsigned max_polls,
                   struct lonsac_status *result)
{
    uint32_t ctrl = CTRL_ENABLE;
    uint32_t status = 0;
    unsigned polls;
    unsigned error;

    /* the divider reaches 20 to 28, so the word must stay inside 20..27 plus a fraction */
    if (n_int < 20 || n_int > 27 || frac > NF_FRAC_MASK)
        return BRINGUP_BAD_WORD;

    /* sticky bits from an earlier lock would otherwise read as this one's */
    apb_write(LONSAC_STATUS, STATUS_STICKY);

    /* word and target first, so that enabling starts one calibration */
    apb_write(LONSAC_NF, ((n_int & NF_INT_MASK) << NF_INT_SHIFT) | frac);
    if (trim_target)
        apb_write(LONSAC_TRIM_TARGET, trim_target & 0xFFu);
    if (frac)
        ctrl |= CTRL_FRAC_EN;

    /* An enabled PLL recalibrates only on a new word or on start, so start is set here. The
       sequencer drops an old lock one cycle after the write, so the first read is not trusted. */
    if (apb_read(LONSAC_CTRL) & CTRL_ENABLE)
        ctrl |= CTRL_START;
    apb_write(LONSAC_CTRL, ctrl);
    (void)apb_read(LONSAC_STATUS);

    /* wait for lock or an error */
    for (polls = 0; polls < max_polls; polls++) {
        status = apb_read(LONSAC_STATUS);
        if (status & STATUS_LOCKED)
            break;
        if ((status >> STATUS_ERROR_SHIFT) & STATUS_ERROR_MASK)
            break;
    }

    result->status = status;
    result->band = apb_read(LONSAC_BAND) & 0xFu;
    result->icp = apb_read(LONSAC_ICP) & 0x3Fu;
    result->polls = polls;

    error = (status >> STATUS_ERROR_SHIFT) & STATUS_ERROR_MASK;
    if (error)
        return (int)error;
    if (polls == max_polls)
        return BRINGUP_TIMEOUT;

    /* lock must still stand on a second read */
    status = apb_read(LONSAC_STATUS);
    result->status = status;
    error = (status >> STATUS_ERROR_SHIFT) & STATUS_ERROR_MASK;
    if (error)
        return (int)error;
    if (!(status & STATUS_LOCKED))
        return BRINGUP_NOT_LOCKED;
    return 0;
}

void lonsac_disable(void)
{
    apb_write(LONSAC_CTRL, 0);
}

int lonsac_recalibration_due(void)
{
    uint32_t status = apb_read(LONSAC_STATUS);

    apb_write(LONSAC_STATUS, status & (STATUS_SLIPPED | STATUS_NEAR_RAIL));
    return (status & (STATUS_SLIPPED | STATUS_NEAR_RAIL)) != 0;
}

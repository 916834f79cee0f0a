/* ----------------------------------------------------------------------------
 * prbs7.h                 PRBS7 bit, word and symbol source
 * ------------------------------------------------------------------------- */

#ifndef PRBS7_H
#define PRBS7_H

#include <stdint.h>

#define PRBS7_SEED    0x7fu
#define PRBS7_PERIOD  127u

struct prbs7 {
    uint8_t state;
};

void     prbs7_init(struct prbs7 *generator);
unsigned prbs7_next_bit(struct prbs7 *generator);
uint32_t prbs7_next_word(struct prbs7 *generator);
unsigned prbs7_word_symbol(uint32_t word, unsigned index);

#endif

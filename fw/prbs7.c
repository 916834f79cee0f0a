/* ----------------------------------------------------------------------------
 * prbs7.c                 PRBS7 bit, word and symbol source
 * ------------------------------------------------------------------------- */

#include "prbs7.h"

void prbs7_init(struct prbs7 *generator)
{
    generator->state = PRBS7_SEED;
}

/* x^7 + x^6 + 1, the feedback bit is the output bit */
unsigned prbs7_next_bit(struct prbs7 *generator)
{
    unsigned state = generator->state;
    unsigned bit   = ((state >> 6) ^ (state >> 5)) & 1u;

    generator->state = (uint8_t)(((state << 1) | bit) & 0x7fu);
    return bit;
}

/* first bit in bit 0 */
uint32_t prbs7_next_word(struct prbs7 *generator)
{
    uint32_t word = 0;

    for (unsigned index = 0; index < 32; index++)
        word |= (uint32_t)prbs7_next_bit(generator) << index;
    return word;
}

/* symbol 0 is word[1:0] and is sent first */
unsigned prbs7_word_symbol(uint32_t word, unsigned index)
{
    return (unsigned)(word >> (2u * index)) & 3u;
}

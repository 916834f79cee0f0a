/* ----------------------------------------------------------------------------
 * segments.c              Code to DAC segments and SEG packing
 * ------------------------------------------------------------------------- */

#include "segments.h"

/* bits 4:0 binary B0..B4, bits 7:5 thermometer T0..T2 */
unsigned seg_split(unsigned code)
{
    unsigned msbs    = (code >> 5) & 3u;
    unsigned segment = code & 0x1fu;

    for (unsigned t = 0; t < 3; t++)
        if (msbs >= t + 1)
            segment |= 1u << (5 + t);
    return segment;
}

/* SEG bit 8g + 2k + h carries segment g of symbol j = k + 4h */
uint64_t seg_pack(const uint8_t codes[SEG_CYCLE_SYMBOLS])
{
    uint64_t seg = 0;

    for (unsigned j = 0; j < SEG_CYCLE_SYMBOLS; j++) {
        unsigned segment = seg_split(codes[j]);
        unsigned stream  = j % 4;
        unsigned half    = j / 4;

        for (unsigned g = 0; g < SEG_COUNT; g++)
            if ((segment >> g) & 1u)
                seg |= (uint64_t)1 << (8 * g + 2 * stream + half);
    }
    return seg;
}

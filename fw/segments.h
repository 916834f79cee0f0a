/* ----------------------------------------------------------------------------
 * segments.h              Code to DAC segments and SEG packing
 * ------------------------------------------------------------------------- */

#ifndef SEGMENTS_H
#define SEGMENTS_H

#include <stdint.h>

#define SEG_COUNT          8u
#define SEG_CYCLE_SYMBOLS  8u

unsigned seg_split(unsigned code);
uint64_t seg_pack(const uint8_t codes[SEG_CYCLE_SYMBOLS]);

#endif

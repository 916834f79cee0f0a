/* ----------------------------------------------------------------------------
 * pam4.c                  Gray mapping and table addressing
 * ------------------------------------------------------------------------- */

#include "pam4.h"

/* symbol values 00, 01, 11, 10 are levels 0 to 3 */
static const unsigned level_of_symbol[4] = { 0, 1, 3, 2 };
static const unsigned symbol_of_level[4] = { 0, 1, 3, 2 };

unsigned pam4_level_index(unsigned symbol)
{
    return level_of_symbol[symbol & 3u];
}

unsigned pam4_symbol(unsigned level_index)
{
    return symbol_of_level[level_index & 3u];
}

/* -1, -1/3, +1/3, +1 */
double pam4_level(unsigned symbol)
{
    return (2.0 * pam4_level_index(symbol) - 3.0) / 3.0;
}

/* {pre, main, post} with pre in bits 5:4 */
unsigned pam4_address(unsigned pre, unsigned main, unsigned post)
{
    return ((pre & 3u) << 4) | ((main & 3u) << 2) | (post & 3u);
}

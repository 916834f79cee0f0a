/* ----------------------------------------------------------------------------
 * pam4.h                  Gray mapping and table addressing
 * ------------------------------------------------------------------------- */

#ifndef PAM4_H
#define PAM4_H

#define PAM4_LEVELS   4u
#define PAM4_ENTRIES  64u

unsigned pam4_level_index(unsigned symbol);
unsigned pam4_symbol(unsigned level_index);
double   pam4_level(unsigned symbol);
unsigned pam4_address(unsigned pre, unsigned main, unsigned post);

#endif

/* expect line 1: empty Liberty file (no library group) */

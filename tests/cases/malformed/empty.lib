/* expect line 1: no library group */

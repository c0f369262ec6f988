# empty.pat: comments and blank lines only, no words

   # still nothing

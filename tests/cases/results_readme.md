# A README

Text before the table.

<!-- results begin -->
| old | table |
|---|---|
| stale | 1 |
<!-- results end -->

Text after the table.

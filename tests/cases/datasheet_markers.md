# Table

<!-- electrical table: begin -->
| old | table |
<!-- electrical table: end -->

After the table.

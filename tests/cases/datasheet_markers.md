# Table

<!-- electrical table: begin -->
| old | table |
<!-- electrical table: end -->

After the table.

<!-- power table: begin -->
old power
<!-- power table: end -->

<!-- yield: begin -->
old yield
<!-- yield: end -->

<!-- base line table: begin -->
old base line
<!-- base line table: end -->

<!-- rf table: begin -->
old rf
<!-- rf table: end -->

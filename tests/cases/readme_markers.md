# Readme

<!-- verdict: begin -->
old verdict
<!-- verdict: end -->

<!-- key parameters: begin -->
old keys
<!-- key parameters: end -->

<!-- specification results: begin -->
old results
<!-- specification results: end -->

<!-- own results: begin -->
old own
<!-- own results: end -->

After the results.

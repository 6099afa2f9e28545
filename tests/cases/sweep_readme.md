# Block

Text before the table, which the tool must leave alone.

<!-- crossings -->
| old | table |
|---|---|
<!-- /crossings -->

Text between, also kept: <!-- not a marker -->

<!-- wires -->
<!-- /wires -->

Text after.

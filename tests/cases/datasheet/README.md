# macro

The macro reads a capacitance.

## Results

<!-- begin generated: results -->
| old | table |
<!-- end generated: results -->

## Use

Run `make test`.

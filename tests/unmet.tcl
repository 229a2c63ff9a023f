# The one list of unmet figures: {figure measured bound reason} per row.
# Only figures that were measured and missed their bound go here; CI prints this list.
# No release is cut while it holds a row.
return {
}

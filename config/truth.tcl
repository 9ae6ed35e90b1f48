# Single devices a size, each an instance of its own with mismatch on
set devices_per_size 400

# Confidence level of every reported sigma
set interval_level 0.68

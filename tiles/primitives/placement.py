def spread(counts):
    """Indices, each repeated by its count, spread evenly along one line."""
    places = []
    for index, count in enumerate(counts):
        places += [((step + 0.5) / count, index) for step in range(count)]
    return [index for _, index in sorted(places)]


def centred_row(counts):
    """Indices along one row, mirrored about its middle, which holds the one odd count, so
    every index's centroid is the row's centre."""
    odd = [index for index, count in enumerate(counts) if count % 2]
    if len(odd) > 1:
        raise ValueError(f"counts {tuple(counts)} have more than one odd count")
    half = spread([count // 2 for count in counts])
    return half + odd + half[::-1]

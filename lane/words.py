import numpy as np

WIDTH = 16


def words_to_stream(hi_words, lo_words, err_words, width=WIDTH):
    """Unpack the deserialiser's words into one bit a UI for each slicer type, oldest first.

    Bit 4k + p of a word is phase p in its k-th 4 GHz cycle, so bit 0 leads and every word
    follows the one before it.
    """
    words = [list(hi_words), list(lo_words), list(err_words)]
    if len({len(one) for one in words}) != 1:
        raise ValueError("hi, lo and err carry different numbers of words")
    streams = []
    for one in words:
        bits = []
        for word in one:
            if isinstance(word, bool) or int(word) != word or not 0 <= word < 1 << width:
                raise ValueError(f"not a {width}-bit word: {word!r}")
            bits += [(int(word) >> index) & 1 for index in range(width)]
        streams.append(np.array(bits, dtype=np.uint8))
    return tuple(streams)

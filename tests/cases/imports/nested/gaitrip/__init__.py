def design():
    from blocks.tripler.design import DESIGN
    return DESIGN

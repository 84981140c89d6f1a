* no post.log beside this deck
